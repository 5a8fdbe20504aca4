`timescale 1ns / 1fs

module ocalock_model (
  input  real         vdd,
  input  real         vtune,
  input  logic        enable,
  input  logic        rst_n,
  input  logic        clk_ref,
  input  logic        band_ovr_en,
  input  logic [3:0]  band_ovr,
  input  logic [11:0] lo_mhz,
  output logic        lo_p,
  output logic        lo_n,
  output logic        clk_count,
  output logic [3:0]  band,
  output logic        ready,
  output real         f_vco_ghz,
  output logic        locked,
  output real         idd_ma
);
  logic analog_en, analog_en_b, tune_mid;

  ocalock_ctrl ctrl (
    .enable, .rst_n, .clk_ref, .clk_count, .band_ovr_en, .band_ovr, .lo_mhz,
    .analog_en, .analog_en_b, .band, .tune_mid, .ready
  );

  initial #(1.0) $fatal(1, "stopped at once");
endmodule
