// ============================================================================
// model_host.svh   Host signals around the model under test
// ============================================================================

logic        ref_in    = 1'b0;
logic        rst_n;
logic        reg_write = 1'b0;
logic [3:0]  reg_addr  = 4'd0;
logic [15:0] reg_wdata = 16'd0;
logic [15:0] reg_rdata;
logic        lock;
logic        lor;
logic        clk_div4;

hoarlo_model dut (.*);
