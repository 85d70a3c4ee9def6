// ============================================================================
// tb_reset.sv   Reset test of hoarlo_ctrl in Icarus
// ============================================================================
`timescale 1ns / 1ps

module tb_reset;

    localparam int OUTPUT_BITS  = 42;
    localparam int WATCH_CYCLES = 2000;

    logic        ref_clk;
    logic        rst_n;
    logic        reg_write;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic [15:0] reg_rdata;
    logic        ready;
    logic        pfd_wide;
    logic        fb_clk;
    logic [3:0]  cnt_q;
    logic        pll_en;
    logic        vco_en;
    logic        drv_en;
    logic [4:0]  band;
    logic [5:0]  icp;
    logic [1:0]  mod;
    logic        cp_en;
    logic        pfd_en;
    logic        guard_en;
    logic        preset_en;
    logic [1:0]  psel;
    logic        cnt_en;
    logic        cnt_clr;
    logic        lock;
    logic        lor;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;
    bit                     watching;
    bit                     clocks_on;
    int                     unknown_count;

    hoarlo_ctrl dut (.*);

    assign outputs = {reg_rdata, pll_en, vco_en, drv_en, band, icp, mod, cp_en, pfd_en,
                      guard_en, preset_en, psel, cnt_en, cnt_clr, lock, lor};

    // ------------------------------------------------------------------------
    // Clocks
    // ------------------------------------------------------------------------
    // Both clocks are X until the first reset phase ends.
    initial begin
        ref_clk = 1'bx;
        wait (clocks_on);
        ref_clk = 1'b0;
        forever #5 ref_clk = ~ref_clk;
    end

    initial begin
        fb_clk = 1'bx;
        wait (clocks_on);
        #1.7;
        fb_clk = 1'b0;
        forever #4.9 fb_clk = ~fb_clk;
    end

    // A stand-in prescaler: any defined, moving count will do here.
    always @(posedge fb_clk or posedge cnt_clr) begin
        if (cnt_clr)
            cnt_q <= '0;
        else if (cnt_en)
            cnt_q <= cnt_q + 1'b1;
    end

    // ------------------------------------------------------------------------
    // Watch every output bit on every ref_clk edge after reset
    // ------------------------------------------------------------------------
    always @(posedge ref_clk or negedge ref_clk) begin
        if (watching)
            for (int index = 0; index < OUTPUT_BITS; index++)
                if ($isunknown(outputs[index]))
                    unknown[index] = 1'b1;
    end

    task automatic write_register(input logic [3:0] address, input logic [15:0] data);
        @(negedge ref_clk);
        reg_write = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_write = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    initial begin
        unknown   = '0;
        watching  = 1'b0;
        clocks_on = 1'b0;

        // reset with every input unknown; rst_n starts unknown so that its
        // fall is an edge for every flop
        rst_n     = 1'bx;
        #1;
        rst_n     = 1'b0;
        reg_write = 1'bx;
        reg_addr  = 'x;
        reg_wdata = 'x;
        ready     = 1'bx;
        pfd_wide  = 1'bx;
        cnt_q     = 'x;
        #200;

        // reset with defined inputs and running clocks, watched from here
        clocks_on = 1'b1;
        reg_write = 1'b0;
        reg_addr  = 4'd0;
        reg_wdata = '0;
        ready     = 1'b0;
        pfd_wide  = 1'b0;
        #1;
        watching  = 1'b1;
        #199;

        @(negedge ref_clk);
        rst_n = 1'b1;

        // idle, then a start-up that ends in a failed calibration
        repeat (50) @(posedge ref_clk);
        write_register(4'd0, 16'h0007);
        repeat (300) @(posedge ref_clk);
        ready = 1'b1;
        repeat (WATCH_CYCLES) @(posedge ref_clk);

        // every register address
        for (int address = 0; address < 16; address++) begin
            @(negedge ref_clk);
            reg_addr = address[3:0];
            pfd_wide = address[0];
            repeat (2) @(posedge ref_clk);
        end

        unknown_count = 0;
        for (int index = 0; index < OUTPUT_BITS; index++)
            if (unknown[index])
                unknown_count++;
        $display("unknown output bits mask = %b", unknown);
        $display("logic.unknown_outputs = %0d", unknown_count);
        $finish;
    end

endmodule
