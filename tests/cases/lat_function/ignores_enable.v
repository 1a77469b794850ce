// A latch model that loads D at every edge, whatever EN says.
`timescale 1ns/1ps
module boost_lat_1 (Y, Y_N, D, D_N, EN, EN_N, PHI, PHIB);
  output Y, Y_N;
  input D, D_N, EN, EN_N, PHI, PHIB;

  reg state;

  always @(negedge PHI)
    state <= (D ^ D_N) ? D : 1'bx;

  assign Y = state;
  assign Y_N = !state;
endmodule
