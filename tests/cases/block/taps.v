// A clocked stage beside a tap master that has no clock pins.
module taps (a, a_n, y, y_n, phi, phib);
  input a, a_n;
  output y, y_n;
  input phi, phib;

  boost_inv_1 u1 (.A(a), .A_N(a_n), .Y(y), .Y_N(y_n), .PHI(phi), .PHIB(phib));
  boost_vctap_1 u_tap0 ();
endmodule
