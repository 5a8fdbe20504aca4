// Timed real-number model of the ocalock LO macro around its calibration logic.
`timescale 1ns / 1fs

module ocalock_model (
  input  real         vdd,          // V
  input  real         vtune,        // V, fine tune 0.2 to vdd - 0.2
  input  logic        enable,
  input  logic        rst_n,
  input  logic        clk_ref,
  input  logic        band_ovr_en,
  input  logic [3:0]  band_ovr,
  input  logic [11:0] lo_mhz,
  output logic        lo_p,
  output logic        lo_n,
  output logic        clk_count,    // f_VCO/16
  output logic [3:0]  band,
  output logic        ready,
  output real         f_vco_ghz,    // VCO frequency now, 0 while stopped
  output logic        locked,       // divider at exactly f_VCO/2
  output real         idd_ma        // supply current
);

  logic analog_en;
  logic analog_en_b;
  logic tune_mid;

  // POWER-UP
  // Silicon holds every register in reset while enable or rst_n is low. The
  // logic resets on an edge, and a level set by a declaration makes none, so
  // the logic sees both inputs unknown for the first femtosecond: the level
  // present at time zero then reaches it as an edge.
  logic powered = 1'b0;
  wire  enable_logic;
  wire  rst_n_logic;

  initial #(1.0e-6) powered = 1'b1;

  assign enable_logic = powered ? enable : 1'bx;
  assign rst_n_logic  = powered ? rst_n : 1'bx;

  initial
    #(2.0e-6) if (enable === 1'b1 && rst_n === 1'b1)
      $display("WARNING ocalock_model: enable and rst_n high from time zero, so the logic starts from unknown registers; hold either low at power-up");

  ocalock_ctrl ctrl (
    .enable      (enable_logic),
    .rst_n       (rst_n_logic),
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

  ocalock_analog analog (
    .vdd       (vdd),
    .vtune     (vtune),
    .tune_mid  (tune_mid),
    .enable    (analog_en),
    .band      (band),
    .lo_p      (lo_p),
    .lo_n      (lo_n),
    .clk_count (clk_count),
    .f_vco_ghz (f_vco_ghz),
    .locked    (locked),
    .idd_ma    (idd_ma)
  );

endmodule
