// -----------------------------------------------------------------------------
// torpor_system_harness.svh    torpor_system on its reference model
// -----------------------------------------------------------------------------

  logic       ref_clk, rst_n, standby, reg_we, lock, cal_fail;
  logic [3:0] reg_addr;
  logic [7:0] reg_wdata, reg_rdata;

  torpor_reference_model reference (.ref_clk);

  torpor_system system (
    .ref_clk, .rst_n, .standby, .reg_addr, .reg_wdata, .reg_we, .reg_rdata, .lock, .cal_fail
  );

  int searches = 0;
  always @(posedge system.ctrl.searching) searches++;

  task automatic clear_inputs();
    rst_n     = 1'b0;
    standby   = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = '0;
    reg_wdata = '0;
  endtask
