// A Boost master that no LEF holds.
module unknown_master (a, y, y_n, phi, phib);
  input a;
  output y, y_n;
  input phi, phib;
  wire a_n, m, m_n;

  sg13g2_inv_1 u0 (.A(a), .Y(a_n));
  boost_inv_1 u1 (.A(a), .A_N(a_n), .Y(m), .Y_N(m_n), .PHI(phi), .PHIB(phib));
  /* the second stage on the other phase */
  boost_inv_2_r u2 (.A(m), .A_N(m_n), .Y(y), .Y_N(y_n),
                    .PHI(phib), .PHIB(phi));
endmodule
