`timescale 1ns / 1fs

// The bench reads the search registers of ocalock_ctrl inside the wrapper.
`define CTRL chain.ctrl

module calibrate_chain_tb;

  localparam real REF_HALF_NS    = 15.625;   // 32 MHz
  localparam real ENABLE_LEAD_NS = 2.1;      // enable at 2 ns, clk_ref rising at 4.1 ns in bench/calibrate.sp
  localparam int  STEPS          = 4;
  localparam int  DOWN_CYCLES    = 8;
  localparam int  STEP_LIMIT     = 200;      // reference cycles from a wake or a step to the next step
  localparam int  READY_LIMIT    = 20;       // reference cycles from the last step to ready

  real         vdd;
  real         vtune;
  logic        enable;
  logic        rst_n;
  logic        clk_ref;
  logic        band_ovr_en;
  logic [3:0]  band_ovr;
  logic [11:0] lo_mhz;
  logic        preset_en;
  logic [3:0]  preset_code;
  logic [3:0]  preset_step;
  logic [10:0] preset_below;
  logic [10:0] preset_above;

  logic        analog_en;
  logic        analog_en_b;
  logic [3:0]  band;
  logic        tune_mid;
  logic        ready;
  logic        lo_p;
  logic        lo_n;
  logic        clk_count;
  real         f_vco_ghz;
  logic        locked;
  real         idd_ma;

  calibrate_chain chain (
    .enable, .rst_n, .clk_ref, .clk_count, .band_ovr_en, .band_ovr, .lo_mhz,
    .preset_en, .preset_code, .preset_step, .preset_below, .preset_above,
    .analog_en, .analog_en_b, .band, .tune_mid, .ready
  );

  ocalock_analog analog (
    .vdd, .vtune, .tune_mid, .enable (analog_en), .band,
    .lo_p, .lo_n, .clk_count, .f_vco_ghz, .locked, .idd_ma
  );

  initial clk_ref = 1'b0;
  always #(REF_HALF_NS) clk_ref = ~clk_ref;

  // REGISTERS AT EACH STEP'S END
  // Taken when the wrapper prints its step line. The trial is the band on
  // which the window opened.
  logic [3:0]  window_trial;
  int          steps;                       // steps ended in this wake
  logic [3:0]  after_trial [STEPS];
  logic [3:0]  after_code [STEPS];
  logic [3:0]  after_step [STEPS];
  logic [10:0] after_below [STEPS];
  logic [10:0] after_above [STEPS];
  logic [10:0] after_count [STEPS];

  always @(posedge `CTRL.window) window_trial = band;

  always @(chain.step_ended)
    if (steps < STEPS) begin
      after_trial[steps] = window_trial;
      after_code[steps]  = `CTRL.code;
      after_step[steps]  = `CTRL.step_bit;
      after_below[steps] = `CTRL.count_below;
      after_above[steps] = `CTRL.count_above;
      after_count[steps] = `CTRL.count;
      // Icarus 13 misreads $isunknown of a value wider than 32 bits.
      if ((^{window_trial, `CTRL.code, `CTRL.step_bit, `CTRL.count_below, `CTRL.count_above, `CTRL.count})
          === 1'bx)
        $fatal(1, "calibrate_chain_tb: unknown registers after a step at %0d MHz", lo_mhz);
      steps++;
    end

  // PRESET CHECK
  // Between the wrapper's release and the first window the search leaves the
  // four registers alone, so they must still hold what the bench drove.
  int preset_mismatches = 0;
  int window_number;

  always @(posedge `CTRL.window)
    if (preset_en && steps == 0
        && {`CTRL.code, `CTRL.step_bit, `CTRL.count_below, `CTRL.count_above}
           !== {preset_code, preset_step, preset_below, preset_above}) begin
      preset_mismatches++;
      $display("PRESET %0d MHz window %0d: drove code %0d step_bit %b count_below %0d count_above %0d, window opened on code %0d step_bit %b count_below %0d count_above %0d",
               lo_mhz, window_number, preset_code, preset_step, preset_below, preset_above,
               `CTRL.code, `CTRL.step_bit, `CTRL.count_below, `CTRL.count_above);
    end

  // WAKE AND POWER-DOWN
  // Every wake has the same phase to clk_ref as the transistor runs.
  task automatic wake();
    @(posedge clk_ref);
    #(2.0 * REF_HALF_NS - ENABLE_LEAD_NS);
    steps = 0;
    enable = 1'b1;
  endtask

  task automatic power_down();
    @(posedge clk_ref);
    #(1.0);
    enable = 1'b0;
    repeat (DOWN_CYCLES) @(posedge clk_ref);
  endtask

  task automatic wait_steps(input int wanted);
    int cycles;
    cycles = 0;
    while (steps < wanted) begin
      if (cycles == STEP_LIMIT * STEPS)
        $fatal(1, "calibrate_chain_tb: %0d of %0d steps within %0d reference cycles at %0d MHz",
               steps, wanted, cycles, lo_mhz);
      @(posedge clk_ref);
      cycles++;
    end
  endtask

  task automatic wait_ready();
    int cycles;
    cycles = 0;
    while (ready !== 1'b1) begin
      if (cycles == READY_LIMIT)
        $fatal(1, "calibrate_chain_tb: no ready within %0d reference cycles of the last step at %0d MHz",
               cycles, lo_mhz);
      @(posedge clk_ref);
      cycles++;
    end
    if ((^band) === 1'bx) $fatal(1, "calibrate_chain_tb: band %b at ready at %0d MHz", band, lo_mhz);
  endtask

  function automatic real distance(input real a, input real b);
    return a > b ? a - b : b - a;
  endfunction

  // RUNS
  int          first_mhz;
  int          last_mhz;
  int          band_mismatches = 0;
  int          clear_mismatches = 0;
  real         threshold;               // count at the target
  bit          at_resolution;
  string       verdict;
  int          count_differences = 0;
  int          count_max_difference = 0;
  int          same_trial_max_difference = 0;
  int          trial_mismatches = 0;
  logic [3:0]  continuous_trial [STEPS];
  logic [3:0]  continuous_code [STEPS];
  logic [3:0]  continuous_step [STEPS];
  logic [10:0] continuous_below [STEPS];
  logic [10:0] continuous_above [STEPS];
  logic [10:0] continuous_count [STEPS];
  logic [3:0]  continuous_band;
  logic [3:0]  chained_trial [STEPS];
  logic [10:0] chained_count [STEPS];
  logic [3:0]  chained_band;
  logic [10:0] chained_below;
  logic [10:0] chained_above;
  string       path [STEPS];            // continuous search at 2440 MHz
  bit          path_seen = 1'b0;

  initial begin
    int difference;

    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "calibrate_chain_tb: no +vdd");
    if (!$value$plusargs("first_mhz=%d", first_mhz)) first_mhz = 2400;
    if (!$value$plusargs("last_mhz=%d", last_mhz)) last_mhz = 2483;
    if (first_mhz < 2400 || last_mhz > 2483 || first_mhz > last_mhz)
      $fatal(1, "calibrate_chain_tb: targets %0d to %0d MHz are not within 2400 to 2483", first_mhz, last_mhz);
    vtune = vdd / 2.0;
    rst_n = 1'b1;
    band_ovr_en = 1'b0;
    band_ovr = 4'd0;
    lo_mhz = 12'd0;
    preset_en = 1'b0;
    {preset_code, preset_step, preset_below, preset_above} = '0;
    steps = 0;

    // An enable that starts unknown gives every register its reset edge.
    enable = 1'bx;
    #(1.0);
    enable = 1'b0;
    repeat (DOWN_CYCLES) @(posedge clk_ref);

    for (int target = first_mhz; target <= last_mhz; target++) begin
      lo_mhz = 12'(target);

      // CONTINUOUS SEARCH
      preset_en = 1'b0;
      window_number = -1;
      wake();
      wait_steps(STEPS);
      wait_ready();
      continuous_band = band;
      for (int step = 0; step < STEPS; step++) begin
        continuous_trial[step] = after_trial[step];
        continuous_code[step]  = after_code[step];
        continuous_step[step]  = after_step[step];
        continuous_below[step] = after_below[step];
        continuous_above[step] = after_above[step];
        continuous_count[step] = after_count[step];
      end
      power_down();

      // CHAINED WINDOWS
      // Each window presets what the chained window before it ended with.
      for (int step = 0; step < STEPS; step++) begin
        window_number = step;
        preset_en = step > 0;
        if (step > 0) begin
          preset_code  = after_code[0];
          preset_step  = after_step[0];
          preset_below = after_below[0];
          preset_above = after_above[0];
          $display("drive %0d MHz window %0d code %0d step_bit %b count_below %0d count_above %0d",
                   target, step, preset_code, preset_step, preset_below, preset_above);
        end
        wake();
        wait_steps(1);
        chained_trial[step] = after_trial[0];
        chained_count[step] = after_count[0];
        if (step == STEPS - 1) begin
          wait_ready();
          chained_band  = band;
          chained_below = after_below[0];
          chained_above = after_above[0];
        end
        power_down();
      end
      preset_en = 1'b0;

      // COMPARISON
      // A window that opens at another phase of clk_count may count one edge
      // more or less, so a decision that close to its threshold may go either
      // way. Only a band that differs where every decision of the continuous
      // search was clear of that is a fault of the chain.
      threshold = 100.0 * target / 256.0;
      at_resolution = 1'b0;
      for (int step = 0; step < STEPS; step++)
        if (distance(real'(continuous_count[step]), threshold) <= 1.0) at_resolution = 1'b1;
      if (continuous_code[STEPS - 1] == 4'd0) begin
        if (distance(3.0 * continuous_above[STEPS - 1] - continuous_below[STEPS - 1], 2.0 * threshold) <= 4.0)
          at_resolution = 1'b1;
      end else if (continuous_code[STEPS - 1] != 4'd15) begin
        if (distance(real'(continuous_below[STEPS - 1]) + continuous_above[STEPS - 1], 2.0 * threshold) <= 2.0)
          at_resolution = 1'b1;
      end
      verdict = at_resolution ? "a continuous decision within a count's resolution" : "every decision clear";
      if (chained_band !== continuous_band) begin
        band_mismatches++;
        if (!at_resolution) clear_mismatches++;
        $display("BAND %0d MHz: continuous band %0d from counts %0d and %0d, chained band %0d from counts %0d and %0d, %s",
                 target, continuous_band, continuous_below[STEPS - 1], continuous_above[STEPS - 1], chained_band,
                 chained_below, chained_above, verdict);
      end
      for (int step = 0; step < STEPS; step++) begin
        difference = int'(chained_count[step]) - int'(continuous_count[step]);
        if (chained_trial[step] !== continuous_trial[step]) trial_mismatches++;
        if (difference != 0 || chained_trial[step] !== continuous_trial[step]) begin
          if (difference != 0) count_differences++;
          if (difference < 0) difference = -difference;
          if (difference > count_max_difference) count_max_difference = difference;
          if (chained_trial[step] === continuous_trial[step] && difference > same_trial_max_difference)
            same_trial_max_difference = difference;
          $display("COUNT %0d MHz step %0d: continuous trial %0d count %0d, chained trial %0d count %0d",
                   target, step, continuous_trial[step], continuous_count[step], chained_trial[step],
                   chained_count[step]);
        end
      end
      $display("target %0d continuous band %0d chained band %0d", target, continuous_band, chained_band);

      if (target == 2440) begin
        path_seen = 1'b1;
        for (int step = 0; step < STEPS; step++)
          path[step] = $sformatf("continuous 2440 step %0d trial %0d count %0d code %0d step_bit %0d count_below %0d count_above %0d",
                                 step, continuous_trial[step], continuous_count[step], continuous_code[step],
                                 continuous_step[step], continuous_below[step], continuous_above[step]);
      end
    end

    // FIGURES
    if (path_seen)
      for (int step = 0; step < STEPS; step++) $display("%s", path[step]);
    $display("chain_band_mismatches = %0d", band_mismatches);
    $display("chain_clear_mismatches = %0d", clear_mismatches);
    $display("chain_count_differences = %0d", count_differences);
    $display("chain_count_max_difference = %0d", count_max_difference);
    $display("chain_same_trial_max_difference = %0d", same_trial_max_difference);
    $display("chain_trial_mismatches = %0d", trial_mismatches);
    $display("chain_preset_mismatches = %0d", preset_mismatches);
    $finish;
  end

endmodule
