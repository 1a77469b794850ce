// Ring of Boost inverters on alternating phases with one rail swap, a static input entering through a kit inverter, and two latches.
module boost_ring (en, y, y_n, q, q_n, phi, phib, VDDP, VSSP, VDD, VSS);
  input en;
  output y, y_n, q, q_n;
  input phi, phib;
  inout VDDP, VSSP, VDD, VSS;

  wire en_n, s0, s0_n;
  wire r0, r0_n, r1, r1_n, r2, r2_n, r3, r3_n;
  wire l0, l0_n;

  // STATIC INPUT
  sg13g2_inv_1 u_en (.A(en), .Y(en_n));
  boost_inv_1 u_s0 (.A(en), .A_N(en_n), .Y(s0), .Y_N(s0_n), .PHI(phi), .PHIB(phib));
  boost_inv_1_r u_s1 (.A(s0), .A_N(s0_n), .Y(y), .Y_N(y_n), .PHI(phib), .PHIB(phi));

  // RING
  // r3 feeds r0 with its rails swapped, so a bit comes back inverted after
  // its trip of two cycles and every node toggles with a period of four.
  boost_inv_1 u_r0 (.A(r3_n), .A_N(r3), .Y(r0), .Y_N(r0_n), .PHI(phi), .PHIB(phib));
  boost_inv_1_r u_r1 (.A(r0), .A_N(r0_n), .Y(r1), .Y_N(r1_n), .PHI(phib), .PHIB(phi));
  boost_inv_1 u_r2 (.A(r1), .A_N(r1_n), .Y(r2), .Y_N(r2_n), .PHI(phi), .PHIB(phib));
  boost_inv_1_r u_r3 (.A(r2), .A_N(r2_n), .Y(r3), .Y_N(r3_n), .PHI(phib), .PHIB(phi));

  // LATCHES
  // Each takes its data and enable from gates boosted on the other phase:
  // u_l0 loads the ring while en holds high, and u_l1 follows u_l0.
  boost_lat_1 u_l0 (.D(r1), .D_N(r1_n), .EN(y), .EN_N(y_n), .Y(l0), .Y_N(l0_n), .PHI(phi), .PHIB(phib));
  boost_lat_1_r u_l1 (.D(l0), .D_N(l0_n), .EN(s0), .EN_N(s0_n), .Y(q), .Y_N(q_n), .PHI(phib), .PHIB(phi));

  // V_C TAPS
  // One per strap column; the flow places each under its column.
  boost_vctap_1 u_tap0 ();
endmodule
