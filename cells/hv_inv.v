`timescale 1ns/1ps
module hv_inv (A, Y);
  input A;
  output Y;
  assign Y = ~A;
endmodule
