`timescale 1ns / 1fs

module ocalock_model (
  input  real vdd
  output logic lo_p
);
endmodule
