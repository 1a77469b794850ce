// A latch model with a syntax error.
module boost_lat_1 (Y, Y_N, D, D_N, EN, EN_N, PHI, PHIB);
  output Y, Y_N
endmodule
