`timescale 1ns / 1fs

// Three macros from time zero, each input set by its declaration and no reset
// edge: enable low; enable and rst_n low; rst_n low with enable high. Each must
// hold its registers in reset until it wakes, and its first search must choose
// the band that a second wake for the same target chooses.
module logic_powerup_tb;

  localparam real REF_HALF_NS     = 15.625;
  localparam real SEARCH_LIMIT_NS = 16000.0;
  localparam int  CASES           = 3;
  localparam int  TARGET_MHZ      = 2402;

  real         vdd = 1.8;
  real         vtune = 0.9;
  logic        clk_ref = 1'b0;
  logic        band_ovr_en = 1'b0;
  logic [3:0]  band_ovr = 4'd0;
  logic [11:0] lo_mhz = 12'(TARGET_MHZ);

  // CASES AT POWER-UP
  logic enable_0 = 1'b0, rst_n_0 = 1'b1;
  logic enable_1 = 1'b0, rst_n_1 = 1'b0;
  logic enable_2 = 1'b1, rst_n_2 = 1'b0;

  logic [CASES-1:0] lo_p, lo_n, clk_count, ready, locked;
  logic [3:0]       band [CASES];
  real              f_vco_ghz [CASES];
  real              idd_ma [CASES];

  ocalock_model dut_0 (
    .vdd, .vtune, .enable(enable_0), .rst_n(rst_n_0), .clk_ref, .band_ovr_en, .band_ovr, .lo_mhz,
    .lo_p(lo_p[0]), .lo_n(lo_n[0]), .clk_count(clk_count[0]), .band(band[0]), .ready(ready[0]),
    .f_vco_ghz(f_vco_ghz[0]), .locked(locked[0]), .idd_ma(idd_ma[0])
  );

  ocalock_model dut_1 (
    .vdd, .vtune, .enable(enable_1), .rst_n(rst_n_1), .clk_ref, .band_ovr_en, .band_ovr, .lo_mhz,
    .lo_p(lo_p[1]), .lo_n(lo_n[1]), .clk_count(clk_count[1]), .band(band[1]), .ready(ready[1]),
    .f_vco_ghz(f_vco_ghz[1]), .locked(locked[1]), .idd_ma(idd_ma[1])
  );

  ocalock_model dut_2 (
    .vdd, .vtune, .enable(enable_2), .rst_n(rst_n_2), .clk_ref, .band_ovr_en, .band_ovr, .lo_mhz,
    .lo_p(lo_p[2]), .lo_n(lo_n[2]), .clk_count(clk_count[2]), .band(band[2]), .ready(ready[2]),
    .f_vco_ghz(f_vco_ghz[2]), .locked(locked[2]), .idd_ma(idd_ma[2])
  );

  always #(REF_HALF_NS) clk_ref = ~clk_ref;

  // FAILURES
  int failures = 0;

  function automatic void fail(int index, string message);
    failures++;
    $display("FAIL %0.3f ns, case %0d: %s", $realtime, index, message);
  endfunction

  // REGISTERS IN RESET
  // Every register of the search and the counter at its reset value: wake_sync,
  // ovr_sync, WAIT, timer, code, step_bit 1000, the rest zero.
`define CTRL_REGISTERS(dut) {dut.ctrl.wake_sync, dut.ctrl.ovr_sync, 3'(dut.ctrl.state), dut.ctrl.timer, \
    dut.ctrl.code, dut.ctrl.step_bit, dut.ctrl.window, dut.ctrl.count_below, dut.ctrl.count_above, \
    dut.ctrl.window_meta, dut.ctrl.window_sync, dut.ctrl.window_last, dut.ctrl.count_low, dut.ctrl.carry, \
    dut.ctrl.full}

  function automatic logic in_reset(int index);
    logic [49:0] registers;
    case (index)
      0:       registers = `CTRL_REGISTERS(dut_0);
      1:       registers = `CTRL_REGISTERS(dut_1);
      default: registers = `CTRL_REGISTERS(dut_2);
    endcase
    return registers === {4'b0, 3'd0, 7'd0, 4'd0, 4'b1000, 1'b0, 11'd0, 11'd0, 3'b0, 4'd0, 2'b0};
  endfunction

  // WAKE AND SEARCH
  task automatic wake(int index, output logic [3:0] chosen, output real search_ns);
    real start;
    case (index)
      0: enable_0 = 1'b1;
      1: begin enable_1 = 1'b1; rst_n_1 = 1'b1; end
      default: rst_n_2 = 1'b1;
    endcase
    start = $realtime;
    while (ready[index] !== 1'b1 && $realtime - start < SEARCH_LIMIT_NS + 1000.0) #(10.0);
    search_ns = $realtime - start;
    chosen = band[index];
  endtask

  task automatic sleep(int index);
    case (index)
      0: enable_0 = 1'b0;
      1: begin enable_1 = 1'b0; rst_n_1 = 1'b0; end
      default: rst_n_2 = 1'b0;
    endcase
    #(300.0);
    if (!in_reset(index)) fail(index, "registers not in reset after the second power-down");
  endtask

  logic [3:0] first [CASES];
  logic [3:0] second [CASES];
  real        search_ns;

  initial begin
    #(200.0);
    for (int index = 0; index < CASES; index++) begin
      if (!in_reset(index)) fail(index, "registers not in reset before the first wake");
      if (ready[index] !== 1'b0) fail(index, $sformatf("ready %b before the first wake", ready[index]));
    end

    for (int index = 0; index < CASES; index++) begin
      wake(index, first[index], search_ns);
      if (ready[index] !== 1'b1 || search_ns > SEARCH_LIMIT_NS)
        fail(index, $sformatf("first search not ready within %0.0f ns", SEARCH_LIMIT_NS));
      if ($isunknown(first[index])) fail(index, $sformatf("first search chose band %b", first[index]));
      sleep(index);
      wake(index, second[index], search_ns);
      if (ready[index] !== 1'b1) fail(index, "second search not ready");
      if (first[index] !== second[index])
        fail(index, $sformatf("first search chose band %b, the second %b", first[index], second[index]));
      $display("note: case %0d, first band %0d, second band %0d", index, first[index], second[index]);
    end

    $display("powerup_failures = %0d", failures);
    $finish;
  end

endmodule
