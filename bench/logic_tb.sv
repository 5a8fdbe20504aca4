`timescale 1ns / 1fs

// The bench reads the counter and the count window of ocalock_ctrl inside the model.
`define CTRL dut.ctrl

module logic_tb;

  localparam real REF_HALF_NS     = 15.625;          // 32 MHz
  localparam real WINDOW_NS       = 3125.0;          // 100 reference cycles
  localparam real COUNTS_PER_GHZ  = 3125.0 / 16.0;   // f_VCO/16 over one window
  localparam real SEARCH_LIMIT_NS = 16000.0;
  localparam int  PRINT_LIMIT     = 200;

  real        vdd = 1.8;
  real        vtune = 0.9;
  logic       enable;
  logic       rst_n;
  logic       clk_ref = 1'b0;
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
  // Stopping it leaves clk_ref low.
  logic clk_on = 1'b1;

  always #(REF_HALF_NS) if (clk_on || clk_ref) clk_ref = ~clk_ref;

  // FAILURES
  int failures = 0;

  function automatic void fail(string message);
    failures++;
    if (failures <= PRINT_LIMIT) $display("FAIL %0.3f ns: %s", $realtime, message);
  endfunction

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // FREQUENCY OF EACH CODE AT THE HELD LEVEL
  real f_code[16];

  // COUNT WINDOWS
  // Each finished window is recorded with the band and frequency it was opened on.
  // A window cut short by the override or by enable is not a step.
  int         steps;
  int         step_code[8];
  int         step_count[8];
  int         windows_opened;
  int         wakes;
  real        window_start;
  real        window_ghz;
  logic [3:0] window_band;
  logic       window_spoilt;

  always @(posedge enable) begin
    wakes++;
    steps = 0;
  end

  always @(posedge `CTRL.window) begin
    windows_opened++;
    window_start  = $realtime;
    window_ghz    = f_vco_ghz;
    window_band   = band;
    window_spoilt = band_ovr_en !== 1'b0;
  end

  always @(posedge band_ovr_en) window_spoilt = 1'b1;

  always @(band, f_vco_ghz)
    if (`CTRL.window === 1'b1 && !window_spoilt && enable === 1'b1
        && (band !== window_band || f_vco_ghz != window_ghz))
      fail($sformatf("band or frequency moved inside a count window (band %0d, %0.6f GHz)", band, f_vco_ghz));

  always @(negedge `CTRL.window) begin : read_count
    int  wake;
    real expected;
    wake = wakes;
    if (enable === 1'b1 && !window_spoilt) begin
      if (magnitude($realtime - window_start - WINDOW_NS) > 0.001)
        fail($sformatf("count window of %0.3f ns at band %0d", $realtime - window_start, window_band));
      repeat (2) @(posedge clk_ref);
      if (wake == wakes && enable === 1'b1 && steps < 8) begin
        expected = window_ghz * COUNTS_PER_GHZ;
        step_code[steps]  = window_band;
        step_count[steps] = `CTRL.count;
        if (magnitude(step_count[steps] - expected) > 1.0)
          fail($sformatf("count %0d at band %0d, expected %0.2f", step_count[steps], window_band, expected));
        steps++;
      end
    end
  end

  // POWER-DOWN
  // Register changes in the time step where enable falls are the reset itself.
  real disabled_at = -1.0;

  always @(negedge enable) disabled_at = $realtime;

  always @(enable, ready, `CTRL.tune_mid, clk_ref, clk_count) begin
    #(0.001);
    if (enable === 1'b0 && {ready, `CTRL.tune_mid, clk_count, lo_p, lo_n} !== 5'b0)
      fail($sformatf("ready %b, tune_mid %b, clk_count %b, lo_p %b, lo_n %b with enable low",
                     ready, `CTRL.tune_mid, clk_count, lo_p, lo_n));
  end

  always @(`CTRL.clk_gated, `CTRL.wake_sync, `CTRL.ovr_sync, `CTRL.state, `CTRL.timer,
           `CTRL.code, `CTRL.step_bit, `CTRL.window, `CTRL.count_below, `CTRL.count_above,
           `CTRL.window_meta, `CTRL.window_sync, `CTRL.window_last, `CTRL.count_low,
           `CTRL.count_high, `CTRL.carry, `CTRL.full) begin
    #0;
    if (enable === 1'b0 && $realtime > disabled_at)
      fail("a register or the gated clock moved in power-down");
  end

  // STIMULUS
  task automatic sleep(real ns);
    enable = 1'b0;
    #(ns);
  endtask

  task automatic wake(int target);
    sleep(100.0);
    lo_mhz = target;
    #(7.0);
    enable = 1'b1;
  endtask

  // Nearest code by the model's frequencies. Either code of a pair passes where
  // the target lies within the counting error of the boundary between them:
  // one count of their midpoint, or two counts of the code-0 boundary, which is
  // three times one count less another, halved.
  task automatic check_nearest(string name);
    real target, boundary, tolerance;
    int  lower;
    target = 2.0 * lo_mhz / 1000.0;
    lower = -1;
    for (int code = 0; code < 16; code++)
      if (f_code[code] <= target) lower = code;
    if (lower < 0) begin
      boundary  = f_code[1] - (f_code[2] - f_code[1]) / 2.0;
      tolerance = 2.0 / COUNTS_PER_GHZ;
      if (target < boundary - tolerance && band !== 4'd0)
        fail($sformatf("%s: band %0d, code 0 is nearest", name, band));
      else if (target > boundary + tolerance && band !== 4'd1)
        fail($sformatf("%s: band %0d, code 1 is nearest", name, band));
      else if (band > 4'd1)
        fail($sformatf("%s: band %0d, code 0 or 1 expected", name, band));
    end else if (lower == 15) begin
      if (band !== 4'd15) fail($sformatf("%s: band %0d, code 15 expected", name, band));
    end else begin
      boundary  = (f_code[lower] + f_code[lower + 1]) / 2.0;
      if (lower == 0) boundary = f_code[1] - (f_code[2] - f_code[1]) / 2.0;
      tolerance = (lower == 0 ? 2.0 : 1.0) / COUNTS_PER_GHZ;
      if (target < boundary - tolerance && band !== lower)
        fail($sformatf("%s: band %0d, code %0d is nearest", name, band, lower));
      else if (target > boundary + tolerance && band !== lower + 1)
        fail($sformatf("%s: band %0d, code %0d is nearest", name, band, lower + 1));
      else if (band !== lower && band !== lower + 1)
        fail($sformatf("%s: band %0d, code %0d or %0d expected", name, band, lower, lower + 1));
    end
  endtask

  // The trials and the choice again from the counts the logic read.
  task automatic check_trials(string name);
    int code, trial, expected, below, above;
    int count_at[16];
    if (steps != 4) begin
      fail($sformatf("%s: %0d count windows, 4 expected", name, steps));
    end else begin
      code = 0;
      for (int step = 0; step < 4; step++) begin
        trial = code | (8 >> step);
        if (step_code[step] != trial)
          fail($sformatf("%s: step %0d tried code %0d, %0d expected", name, step, step_code[step], trial));
        count_at[trial] = step_count[step];
        if (256 * step_count[step] <= 100 * lo_mhz) code = trial;
      end
      if (code == 15) begin
        expected = 15;
      end else if (code == 0) begin
        below = count_at[1];
        above = count_at[2];
        expected = 256 * below - 100 * lo_mhz > 128 * (above - below) ? 0 : 1;
      end else begin
        below = count_at[code];
        above = count_at[code + 1];
        if (128 * (below + above) == 100 * lo_mhz) expected = -1;
        else expected = 128 * (below + above) < 100 * lo_mhz ? code + 1 : code;
      end
      if (expected >= 0 && band !== expected)
        fail($sformatf("%s: band %0d, the counts choose %0d", name, band, expected));
    end
  endtask

  // Waits for ready after a search that began at start, then judges it.
  task automatic check_search(string name, real start);
    logic [3:0] chosen;
    fork
      wait (ready === 1'b1);
      #(SEARCH_LIMIT_NS - ($realtime - start));
    join_any
    disable fork;
    if (ready !== 1'b1) begin
      fail($sformatf("%s: no ready %0.0f ns after the start", name, SEARCH_LIMIT_NS));
    end else begin
      $display("%s: band %0d after %0.3f us", name, band, ($realtime - start) / 1000.0);
      if (`CTRL.tune_mid !== 1'b0) fail($sformatf("%s: tune_mid high with ready", name));
      check_trials(name);
      check_nearest(name);
      chosen = band;
      #(500.0);
      if (ready !== 1'b1 || band !== chosen)
        fail($sformatf("%s: band %0d and ready %b moved after the search", name, band, ready));
    end
  endtask

  task automatic check_known(string name);
    if (^{lo_p, lo_n, clk_count, band, ready, locked, `CTRL.tune_mid, `CTRL.analog_en,
          `CTRL.analog_en_b} === 1'bx || f_vco_ghz != f_vco_ghz || idd_ma != idd_ma)
      fail($sformatf("%s: unknown output (lo_p %b, lo_n %b, clk_count %b, band %b, ready %b, locked %b, tune_mid %b, analog_en %b%b, f_vco_ghz %f, idd_ma %f)",
                     name, lo_p, lo_n, clk_count, band, ready, locked, `CTRL.tune_mid,
                     `CTRL.analog_en, `CTRL.analog_en_b, f_vco_ghz, idd_ma));
  endtask

  // Pauses clk_ref while the search holds vctl, and reads the frequency of
  // every code through the override, which reaches the band without a clock.
  task automatic read_frequencies();
    wake(2440);
    #(500.0);
    clk_on = 1'b0;
    wait (clk_ref === 1'b0);
    if (`CTRL.tune_mid !== 1'b1) fail("tune_mid low while the table is read");
    band_ovr_en = 1'b1;
    for (int code = 0; code < 16; code++) begin
      band_ovr = code;
      #(2.0);
      f_code[code] = f_vco_ghz;
      $display("code %2d: %0.6f GHz", code, f_code[code]);
      if (code > 0 && f_code[code] <= f_code[code - 1]) fail("frequency does not rise with the code");
    end
    if (`CTRL.tune_mid !== 1'b1) fail("tune_mid fell while the table was read");
    band_ovr_en = 1'b0;
    sleep(100.0);
    clk_on = 1'b1;
  endtask

  // A search that never ends must not hang the bench.
  localparam real BENCH_LIMIT_NS = 3.0e6;

  initial begin
    #(BENCH_LIMIT_NS);
    fail("the sequence did not finish");
    $display("bench_failures = %0d", failures);
    $finish;
  end

  // SEQUENCE
  int  first_band;
  int  opened;
  int  boundary_mhz;
  real start;

  initial begin
    rst_n       = 1'b1;
    band_ovr_en = 1'b0;
    band_ovr    = 4'd0;
    lo_mhz      = 12'd2440;
    #(1.0);
    enable = 1'b0;
    #(100.0);

    read_frequencies();

    // Every target of the band, vtune at either end: the search counts at the held level
    for (int target = 2400; target <= 2483; target++) begin
      vtune = target % 2 ? 0.25 : vdd - 0.25;
      wake(target);
      check_search($sformatf("lo_mhz %0d", target), $realtime);
    end
    vtune = 0.9;

    // Two wakes with different targets
    wake(2400);
    check_search("first wake, 2400", $realtime);
    first_band = band;
    wake(2483);
    check_search("second wake, 2483", $realtime);
    if (band == first_band) fail("second wake kept the first band");

    // Enable dropped inside a count window
    wake(2410);
    fork
      repeat (2) @(posedge `CTRL.window);
      #(SEARCH_LIMIT_NS);
    join_any
    disable fork;
    if (`CTRL.window !== 1'b1) fail("no second count window after a wake");
    #(1000.0);
    enable = 1'b0;
    #(1.0);
    if (ready !== 1'b0 || `CTRL.tune_mid !== 1'b0) fail("ready or tune_mid high after enable fell");
    wake(2470);
    check_search("wake after enable dropped in a window", $realtime);

    // Override changed during a search, then released
    wake(2440);
    #(5003.0);
    band_ovr    = 4'd3;
    band_ovr_en = 1'b1;
    #(0.001);
    if (band !== 4'd3 || ready !== 1'b1) fail($sformatf("override 3 during a search: band %0d, ready %b", band, ready));
    #(200.0);
    opened = windows_opened;
    #(2000.0);
    if (band !== 4'd3 || ready !== 1'b1 || `CTRL.tune_mid !== 1'b0 || windows_opened != opened)
      fail("the search did not stay idle under the override");
    band_ovr = 4'd12;
    #(0.001);
    if (band !== 4'd12 || ready !== 1'b1) fail($sformatf("override 12: band %0d, ready %b", band, ready));
    #(500.0);
    band_ovr_en = 1'b0;
    steps = 0;
    start = $realtime;
    #(0.001);
    if (ready !== 1'b0) fail("ready stayed high when the override was released");
    check_search("override released during a search", start);

    // Override set and released after a finished search
    band_ovr    = 4'd5;
    band_ovr_en = 1'b1;
    #(0.001);
    if (band !== 4'd5 || ready !== 1'b1) fail($sformatf("override 5 after a search: band %0d, ready %b", band, ready));
    #(1000.0);
    band_ovr_en = 1'b0;
    steps = 0;
    start = $realtime;
    #(0.001);
    if (ready !== 1'b0) fail("ready stayed high when the override was released after a search");
    check_search("override released after a search", start);

    // Override set before the wake
    sleep(100.0);
    band_ovr    = 4'd9;
    band_ovr_en = 1'b1;
    lo_mhz      = 12'd2420;
    opened      = windows_opened;
    #(7.0);
    enable = 1'b1;
    #(0.001);
    if (band !== 4'd9 || ready !== 1'b1) fail($sformatf("override 9 at the wake: band %0d, ready %b", band, ready));
    #(3000.0);
    if (band !== 4'd9 || ready !== 1'b1 || `CTRL.tune_mid !== 1'b0 || windows_opened != opened)
      fail("a search ran under the override");
    band_ovr_en = 1'b0;
    steps = 0;
    start = $realtime;
    #(0.001);
    check_search("override released after a wake under it", start);

    // clk_ref missing, then back
    sleep(100.0);
    clk_on = 1'b0;
    wait (clk_ref === 1'b0);
    wake(2440);
    repeat (20) begin
      #(1000.0);
      if (ready !== 1'b0) fail("ready high with no clk_ref");
      check_known("no clk_ref");
    end
    clk_on = 1'b1;
    check_search("clk_ref back", $realtime);

    // Targets outside the band
    wake(0);
    check_search("lo_mhz 0", $realtime);
    if (band !== 4'd0) fail($sformatf("lo_mhz 0: band %0d", band));
    wake(2000);
    check_search("lo_mhz 2000", $realtime);
    if (band !== 4'd0) fail($sformatf("lo_mhz 2000: band %0d", band));
    wake(2800);
    check_search("lo_mhz 2800", $realtime);
    if (band !== 4'd15) fail($sformatf("lo_mhz 2800: band %0d", band));
    wake(4095);
    check_search("lo_mhz 4095", $realtime);
    if (band !== 4'd15) fail($sformatf("lo_mhz 4095: band %0d", band));

    // Either side of the code-0 boundary, three counts away
    boundary_mhz = $rtoi(500.0 * (f_code[1] - (f_code[2] - f_code[1]) / 2.0) + 0.5);
    wake(boundary_mhz - 8);
    check_search($sformatf("lo_mhz %0d, below the code-0 boundary", lo_mhz), $realtime);
    if (band !== 4'd0) fail($sformatf("lo_mhz %0d: band %0d, code 0 expected", lo_mhz, band));
    wake(boundary_mhz + 8);
    check_search($sformatf("lo_mhz %0d, above the code-0 boundary", lo_mhz), $realtime);
    if (band !== 4'd1) fail($sformatf("lo_mhz %0d: band %0d, code 1 expected", lo_mhz, band));

    // Power-down with clk_ref running and the inputs moving
    sleep(100.0);
    repeat (20) begin
      band_ovr_en = ~band_ovr_en;
      band_ovr    = band_ovr + 4'd5;
      lo_mhz      = lo_mhz + 12'd77;
      vtune       = vtune > 1.0 ? 0.3 : 1.5;
      #(101.0);
      check_known("power-down");
    end
    band_ovr_en = 1'b0;

    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
