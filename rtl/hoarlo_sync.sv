// ============================================================================
// hoarlo_sync.sv   Two-flop synchroniser
// ============================================================================
`timescale 1ns / 1ps

module hoarlo_sync #(
    parameter logic RESET_VALUE = 1'b0
) (
    input  logic clk,
    input  logic rst_n,
    input  logic data,
    output logic data_sync
);

    logic meta;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            meta      <= RESET_VALUE;
            data_sync <= RESET_VALUE;
        end else begin
            meta      <= data;
            data_sync <= meta;
        end
    end

endmodule
