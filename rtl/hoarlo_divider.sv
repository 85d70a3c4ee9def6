// ============================================================================
// hoarlo_divider.sv   Sequential restoring divider
// ============================================================================
`timescale 1ns / 1ps

module hoarlo_divider #(
    parameter int NUM_WIDTH = 20,
    parameter int DEN_WIDTH = 16
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 start,
    input  logic [NUM_WIDTH-1:0] numerator,
    input  logic [DEN_WIDTH-1:0] denominator,
    output logic [NUM_WIDTH-1:0] quotient,
    output logic                 busy,
    output logic                 done
);

    localparam int STEP_WIDTH = $clog2(NUM_WIDTH + 1);

    logic [DEN_WIDTH-1:0]  divisor;
    logic [DEN_WIDTH-1:0]  remainder;
    logic [STEP_WIDTH-1:0] steps;
    logic [DEN_WIDTH:0]    shifted;
    logic [DEN_WIDTH+1:0]  trial;

    // Quotient bits shift in from the right as the dividend shifts out. The
    // remainder stays below the divisor, so it fits in DEN_WIDTH bits.
    assign shifted = {remainder, quotient[NUM_WIDTH-1]};
    assign trial   = {1'b0, shifted} - {2'b00, divisor};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            divisor   <= '0;
            remainder <= '0;
            quotient  <= '0;
            steps     <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;

            if (start) begin
                divisor   <= denominator;
                remainder <= '0;
                quotient  <= numerator;
                steps     <= STEP_WIDTH'(NUM_WIDTH);
                busy      <= 1'b1;
            end else if (busy) begin
                if (trial[DEN_WIDTH+1]) begin
                    remainder <= shifted[DEN_WIDTH-1:0];
                    quotient  <= {quotient[NUM_WIDTH-2:0], 1'b0};
                end else begin
                    remainder <= trial[DEN_WIDTH-1:0];
                    quotient  <= {quotient[NUM_WIDTH-2:0], 1'b1};
                end
                steps <= steps - 1'b1;
                if (steps == 1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end
        end
    end

endmodule
