// Band search of the ocalock model for each LO target, a fresh wake for each.
`timescale 1ns / 1fs

module model_search;

  localparam real REF_HALF_NS = 15.625;       // 32 MHz
  localparam real TIMEOUT_NS  = 40000.0;

  real         vdd;
  real         vtune;
  logic        enable;
  logic        rst_n;
  logic        clk_ref;
  logic        band_ovr_en;
  logic [3:0]  band_ovr;
  logic [11:0] lo_mhz;
  logic        lo_p;
  logic        lo_n;
  logic        clk_count;
  logic [3:0]  band;
  logic        ready;
  real         f_vco_ghz;
  logic        locked;
  real         idd_ma;

  ocalock_model dut (.*);

  initial clk_ref = 1'b0;
  always #(REF_HALF_NS) clk_ref = ~clk_ref;

  int  first_mhz;
  int  last_mhz;
  real t_enable;
  real t_ready;
  real f_low;
  real f_high;
  logic locked_low;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "model_search: no +vdd");
    if (!$value$plusargs("first_mhz=%d", first_mhz)) first_mhz = 2400;
    if (!$value$plusargs("last_mhz=%d", last_mhz)) last_mhz = 2483;
    vtune = vdd / 2.0;
    enable = 1'b0;
    rst_n = 1'b1;
    band_ovr_en = 1'b0;
    band_ovr = 4'd0;
    lo_mhz = 12'd0;

    for (int target = first_mhz; target <= last_mhz; target++) begin
      // POWER DOWN, THEN WAKE
      // Each wake starts at another phase of clk_ref.
      enable = 1'b0;
      vtune = vdd / 2.0;
      lo_mhz = 12'(target);
      #(200.0 + 7.3 * (target % 4) + 1.7 * (target % 3));
      enable = 1'b1;
      t_enable = $realtime;

      fork
        wait (ready);
        #(TIMEOUT_NS);
      join_any
      disable fork;
      if (!ready) $fatal(1, "model_search: no ready within %0.0f ns at %0d MHz", TIMEOUT_NS, target);
      t_ready = $realtime;

      // FINE-TUNE ENDS OF THE CHOSEN BAND
      #100;
      vtune = 0.2;
      #1 f_low = f_vco_ghz;
      locked_low = locked;
      vtune = vdd - 0.2;
      #1 f_high = f_vco_ghz;
      $display("search %0d %0d %.6f %.9f %.9f %0d %0d", target, band, (t_ready - t_enable) / 1000.0,
               f_low, f_high, locked_low, locked);
    end
    $finish;
  end

endmodule
