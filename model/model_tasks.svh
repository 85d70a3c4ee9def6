// ============================================================================
// model_tasks.svh   Register access, reset and lock wait of model runs
// ============================================================================

// Register access on the falling edge of ref_clk, the write's time taken at
// the rising edge that samples it
real write_time_s;

task automatic write_register(input logic [3:0] address, input logic [15:0] data);
  @(negedge dut.ref_clk);
  reg_write = 1'b1;
  reg_addr  = address;
  reg_wdata = data;
  @(posedge dut.ref_clk);
  write_time_s = $realtime;
  @(negedge dut.ref_clk);
  reg_write = 1'b0;
endtask

task automatic read_register(input logic [3:0] address, output logic [15:0] data);
  @(negedge dut.ref_clk);
  reg_addr = address;
  @(negedge dut.ref_clk);
  data = reg_rdata;
endtask

task automatic reset_logic;
  rst_n = 1'b0;
  repeat (4) @(posedge dut.ref_clk);
  @(negedge dut.ref_clk);
  rst_n = 1'b1;
  repeat (2) @(posedge dut.ref_clk);
endtask

task automatic wait_lock(input string what);
  int cycles = 0;
  while (lock !== 1'b1) begin
    @(posedge dut.ref_clk or posedge lock);
    if (lock !== 1'b1 && ++cycles > LOCK_LIMIT)
      $fatal(1, "%m: no lock within %0d reference cycles (%s)", LOCK_LIMIT, what);
  end
endtask
