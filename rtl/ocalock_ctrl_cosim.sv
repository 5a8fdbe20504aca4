// Flat-vector wrapper of ocalock_ctrl for ngspice d_cosim.
`timescale 1ns / 1ps

module ocalock_ctrl_cosim (
  input  logic [20:0] din,
  output logic [7:0]  dout
);

  ocalock_ctrl ctrl (
    .enable      (din[20]),
    .rst_n       (din[19]),
    .clk_ref     (din[18]),
    .clk_count   (din[17]),
    .band_ovr_en (din[16]),
    .band_ovr    (din[15:12]),
    .lo_mhz      (din[11:0]),
    .analog_en   (dout[7]),
    .analog_en_b (dout[6]),
    .band        (dout[5:2]),
    .tune_mid    (dout[1]),
    .ready       (dout[0])
  );

endmodule
