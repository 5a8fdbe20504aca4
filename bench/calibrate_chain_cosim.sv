// Flat-vector view of the calibration wrapper for ngspice d_cosim.
`timescale 1ns / 1ps

// The presets come in a port of their own, because the Icarus bridge of
// d_cosim garbles the bits of an input port above 32.
module calibrate_chain_cosim (
  input  logic [30:0] preset,
  input  logic [20:0] din,
  output logic [7:0]  dout
);

  calibrate_chain chain (
    .preset_en    (preset[30]),
    .preset_code  (preset[29:26]),
    .preset_step  (preset[25:22]),
    .preset_below (preset[21:11]),
    .preset_above (preset[10:0]),
    .enable       (din[20]),
    .rst_n        (din[19]),
    .clk_ref      (din[18]),
    .clk_count    (din[17]),
    .band_ovr_en  (din[16]),
    .band_ovr     (din[15:12]),
    .lo_mhz       (din[11:0]),
    .analog_en    (dout[7]),
    .analog_en_b  (dout[6]),
    .band         (dout[5:2]),
    .tune_mid     (dout[1]),
    .ready        (dout[0])
  );

endmodule
