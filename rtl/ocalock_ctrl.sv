// Wake, enable and band-code control of the ocalock LO macro.
`timescale 1ns / 1ps

module ocalock_ctrl (
  input  logic        enable,       // asynchronous, low powers down
  input  logic        rst_n,
  input  logic        clk_ref,      // 32 MHz, may run in power-down
  input  logic        clk_count,    // f_VCO/16 from the divider chain
  input  logic        band_ovr_en,
  input  logic [3:0]  band_ovr,
  input  logic [11:0] lo_mhz,
  output logic        analog_en,
  output logic        analog_en_b,
  output logic [3:0]  band,
  output logic        tune_mid,     // vctl held at vdd/2 for counting
  output logic        ready
);

  localparam logic [3:0] BAND_MID = 4'd8;

  logic clk_gated;
  logic areset_n;
  logic [1:0] sync;
  logic awake;

  // ANALOG ENABLES
  // Enable goes straight to the blocks. A register on clk_ref would cost
  // up to one 31 ns reference cycle of the 50 ns wake budget.
  assign analog_en   = enable;
  assign analog_en_b = ~enable;

  // CLOCK GATE AND RESET
  // clk_ref is gated by the raw enable so that nothing toggles in power-down,
  // and every register is held in reset while enable is low.
  assign clk_gated = clk_ref & enable;
  assign areset_n  = rst_n & enable;

  always_ff @(posedge clk_gated or negedge areset_n) begin
    if (!areset_n) sync <= 2'b00;
    else           sync <= {sync[0], 1'b1};
  end

  assign awake = sync[1];

  // BAND CODE
  // The override reaches both banks without a clock. Until the search is
  // in place the code rests at mid-range and ready stays low without it.
  assign band     = band_ovr_en ? band_ovr : BAND_MID;
  assign ready    = enable & band_ovr_en;
  assign tune_mid = awake & ~band_ovr_en;

endmodule
