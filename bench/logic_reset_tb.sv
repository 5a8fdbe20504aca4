`timescale 1ns / 1fs

`define CTRL dut.ctrl

module logic_reset_tb;

  localparam real REF_HALF_NS = 15.625;

  real        vdd = 1.8;
  real        vtune = 0.9;
  logic       enable;
  logic       rst_n;
  logic       clk_ref;
  logic       band_ovr_en;
  logic [3:0] band_ovr;
  logic [11:0] lo_mhz;

  logic       lo_p, lo_n, clk_count, ready, locked;
  logic [3:0] band;
  real        f_vco_ghz, idd_ma;

  ocalock_model dut (
    .vdd, .vtune, .enable, .rst_n, .clk_ref, .band_ovr_en, .band_ovr, .lo_mhz,
    .lo_p, .lo_n, .clk_count, .band, .ready, .f_vco_ghz, .locked, .idd_ma
  );

  // REFERENCE CLOCK
  // Unknown until started, and unknown again when stopped.
  logic clk_on = 1'b0;

  always #(REF_HALF_NS) clk_ref = clk_on ? clk_ref === 1'b0 : 1'bx;

  // UNKNOWN OUTPUTS OF OCALOCK_CTRL
  int unknowns = 0;

  task automatic check(string name);
    logic [7:0] outputs;
    outputs = {`CTRL.analog_en, `CTRL.analog_en_b, `CTRL.band, `CTRL.tune_mid, `CTRL.ready};
    for (int bit_index = 0; bit_index < 8; bit_index++)
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknowns++;
    if (^outputs === 1'bx)
      $display("UNKNOWN %0.3f ns, %s: analog_en %b, analog_en_b %b, band %b, tune_mid %b, ready %b",
               $realtime, name, outputs[7], outputs[6], outputs[5:2], outputs[1], outputs[0]);
  endtask

  // Checks at every reference edge, or every 10 ns without a clock.
  task automatic watch(string name, real ns);
    real stop;
    stop = $realtime + ns;
    while ($realtime < stop) begin
      if (clk_on) @(clk_ref);
      else #(10.0);
      #(1.0);
      check(name);
    end
  endtask

  initial begin
    // Every input unknown, then enable low, then rst_n low too. The static
    // inputs become known with enable, because an unknown band_ovr_en reaches
    // band through its mux whatever the reset does.
    #(50.0);
    enable      = 1'b0;
    band_ovr_en = 1'b0;
    band_ovr    = 4'd5;
    lo_mhz      = 12'd2440;
    watch("enable low, clk_ref unknown", 100.0);
    clk_on = 1'b1;
    watch("enable low, clk_ref running", 200.0);
    rst_n = 1'b0;
    watch("enable and rst_n low", 200.0);

    // Release, and the search that follows
    rst_n = 1'b1;
    watch("rst_n released", 200.0);
    enable = 1'b1;
    watch("enable released", 14000.0);

    // Every input unknown again, then rst_n alone with enable high
    clk_on      = 1'b0;
    enable      = 1'bx;
    rst_n       = 1'bx;
    band_ovr_en = 1'bx;
    band_ovr    = 4'bx;
    lo_mhz      = 12'bx;
    #(300.0);
    enable      = 1'b1;
    band_ovr_en = 1'b0;
    band_ovr    = 4'd5;
    lo_mhz      = 12'd2440;
    rst_n       = 1'b0;
    watch("rst_n low, enable high, clk_ref unknown", 100.0);
    clk_on = 1'b1;
    watch("rst_n low, enable high, clk_ref running", 200.0);
    rst_n = 1'b1;
    watch("rst_n released, enable high", 14000.0);

    // rst_n pulsed during a search
    enable = 1'b0;
    watch("enable low after a search", 100.0);
    enable = 1'b1;
    watch("enable released again", 5000.0);
    rst_n = 1'b0;
    watch("rst_n low during a search", 100.0);
    rst_n = 1'b1;
    watch("rst_n released after a search was cut", 14000.0);

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
