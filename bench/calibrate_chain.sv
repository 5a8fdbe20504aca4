// Calibration bench wrapper of ocalock_ctrl that starts the search at a later step.
`timescale 1ns / 1ps

module calibrate_chain (
  input  logic        enable,
  input  logic        rst_n,
  input  logic        clk_ref,
  input  logic        clk_count,
  input  logic        band_ovr_en,
  input  logic [3:0]  band_ovr,
  input  logic [11:0] lo_mhz,
  input  logic        preset_en,
  input  logic [3:0]  preset_code,
  input  logic [3:0]  preset_step,
  input  logic [10:0] preset_below,
  input  logic [10:0] preset_above,
  output logic        analog_en,
  output logic        analog_en_b,
  output logic [3:0]  band,
  output logic        tune_mid,
  output logic        ready
);

  ocalock_ctrl ctrl (
    .enable      (enable),
    .rst_n       (rst_n),
    .clk_ref     (clk_ref),
    .clk_count   (clk_count),
    .band_ovr_en (band_ovr_en),
    .band_ovr    (band_ovr),
    .lo_mhz      (lo_mhz),
    .analog_en   (analog_en),
    .analog_en_b (analog_en_b),
    .band        (band),
    .tune_mid    (tune_mid),
    .ready       (ready)
  );

  // PRESET
  // The search clears code and step_bit until searching is high, so the
  // registers are forced on the first falling reference edge after that and
  // released on the next one, both inside WAIT. The search assigns them
  // again only in READ and DECIDE, and a released variable keeps its value.
  logic [1:0] preset_phase;

  always @(negedge ctrl.clk_gated or negedge ctrl.areset_n) begin
    if (!ctrl.areset_n) begin
      if (preset_phase == 2'd1) begin
        release ctrl.code;
        release ctrl.step_bit;
        release ctrl.count_below;
        release ctrl.count_above;
      end
      preset_phase = 2'd0;
    end else if (ctrl.searching && preset_en && preset_phase == 2'd0) begin
      force ctrl.code = preset_code;
      force ctrl.step_bit = preset_step;
      force ctrl.count_below = preset_below;
      force ctrl.count_above = preset_above;
      preset_phase = 2'd1;
      $display("chain preset code %0d step_bit %b count_below %0d count_above %0d at %0.3f ns",
               preset_code, preset_step, preset_below, preset_above, $realtime);
      $fflush();
    end else if (preset_phase == 2'd1) begin
      release ctrl.code;
      release ctrl.step_bit;
      release ctrl.count_below;
      release ctrl.count_above;
      preset_phase = 2'd2;
    end
  end

  initial preset_phase = 2'd0;

  // REGISTERS AT EACH STEP'S END
  // Printed on the falling reference edge after READ, when the step's
  // decision is in the registers, and once the search is done. Each line is
  // flushed, because ngspice's log may outlast a run that is stopped.
  localparam logic [2:0] READ = 3'd3;   // order of the search's state type
  localparam logic [2:0] DONE = 3'd5;

  // A bench around the wrapper reads the registers on step_ended.
  logic [2:0] state_last;
  event       step_ended;

  always @(negedge ctrl.clk_gated or negedge ctrl.areset_n) begin
    if (!ctrl.areset_n) begin
      state_last = 3'd0;
    end else begin
      if (state_last == READ && ctrl.state != READ) begin
        $display("chain step code %0d step_bit %b count_below %0d count_above %0d count %0d at %0.3f ns",
                 ctrl.code, ctrl.step_bit, ctrl.count_below, ctrl.count_above, ctrl.count, $realtime);
        -> step_ended;
      end
      if (state_last != DONE && ctrl.state == DONE)
        $display("chain done code %0d at %0.3f ns", ctrl.code, $realtime);
      $fflush();
      state_last = ctrl.state;
    end
  end

endmodule
