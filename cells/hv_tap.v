`timescale 1ns/1ps
module hv_tap ();
endmodule
