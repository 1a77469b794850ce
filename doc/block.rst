PRBS7 block: rules for the design to come
=========================================

The first-release block is a PRBS7 generator (x^7 + x^6 + 1) feeding a 4:1 serialiser, built from our cells in sg13g2 rows with kit cells, and driven in ngspice from an LC power-clock model. It is not built yet. This note holds the rules it must keep that the plan did not state, each taken from a failing case of the design review (doc/design_review.rst).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - kind
     - function
   * - RST_N
     - in
     - static CMOS
     - synchronous reset, low for at least 8 cycles, sampled at a named PHI edge (below)
   * - SOUT
     - out
     - static CMOS line
     - PRBS7 at one bit per PHI cycle, through boost_rterm_1
   * - phi, phib
     - in
     - power-clock
     - from the tank
   * - VDDP, VSSP
     - in
     - supply
     - logic supply V_C, centred on VDD/2
   * - VDD, VSS
     - in
     - supply
     - core and wells
   * - VDDL
     - in
     - supply
     - the line driver's own supply (its ground is VSS)
   * - VTT
     - in
     - supply
     - termination rail at VDD/2

Reset release
-------------

RST_N is sampled in one Boost gate, a plain master whose boost edge is the falling edge of phi, and spread from there through Boost stages to every gate that reset forces. The stages are balanced so that every reset-forced gate of the strobe ring and of the generator's feedback sees the release in the same cycle of the ring's state. RST_N therefore has one setup and one hold time, both to the falling edge of phi, and the datasheet states them. Its length is counted from the cycle in which the tank's swing first reaches the smallest swing the gates work at, found at the slow corner, and covers the reset's own latency through the Boost stages and the loading of the seed. A tank that starts from rest reaches only about 92 percent of its swing after 8 cycles at Q = 10 and 0.5 GHz, so a count from power-on would leave too few working cycles. A bench releases RST_N at a fixed number of points spread across one PHI period and checks, for each, that the ring holds exactly one strobe and the generator leaves its seed.

Phase rule
----------

A Boost gate may only be driven by a gate on the other phase (a plain master by an _r master and the reverse), or by a static CMOS signal held steady around its evaluate half-cycle. Two gates on the same phase in series evaluate together, so the second sees only the first gate's evaluate-level differential (about V_C) and its result is undefined. The flip-flop views cannot show this by themselves. The Verilog models therefore make Y and Y_N unknown while PHI is high, from the hold time after the rising edge of PHI, and the phase-assignment script rejects any netlist with a Boost gate driven by a gate of its own phase.

Line driver supply
------------------

The output buffers of both blocks, the Boost block and the kit-cell block it is compared with, sit in rows of their own whose Metal1 VDD rail and N-well are apart from the core's and tied to VDDL. Their current then never enters through VDD, and the core energy per bit excludes the 1 to 2 pJ per bit that the line takes. Mirrored rows share the VDD rail and N-well at their common edge, and splitting two wells takes 1.8 um (NW.b1), so a VDDL row must face another VDDL row or the block edge across its VDD edge. Two wells that face each other across a VSS edge are far enough apart. The power grid gives VDDL a region of its own.

Energy figures
--------------

The tank also drives C_rest, which stands for the rest of a chip's Boost logic (29 pF per phase). Its losses dwarf the block's, so the tank supply's energy is not charged to the block. Over a whole number of cycles after the tank has settled:

- clock energy is the net energy into the block's phi and phib pins, plus the block's capacitance share C_ph / (C_ph + C_rest) of the measured losses of the tank's series resistance and of the H-bridge;
- core energy per bit is the clock energy plus the energy from VDD and from the V_C supply, divided by the serial bits sent;
- line energy per bit is the energy from VDDL and VTT, reported apart;
- C_ph is measured in the same run, from the fundamental of the block's phi pin current (I / (2 pi f V_amplitude)), and not taken from the layout;
- the H-bridge's gate-drive energy is part of its loss;
- the plan's share (pi/2) C_ph VDD^2 / Q per cycle is printed beside the measured share as its hand check.

Block flow
----------

phi and phib are special nets in the block's database, like VDDP and VSSP, so that the power grid draws their stripes over the rows and the router never wires them pin by pin. OpenSTA times the block from a netlist in which they are clock ports.

``make block`` (after ``make cells``) builds the routed block that signoff's routed check reads. Until the PRBS7 block exists it is a test block (flow/block/ring.v): a ring of four Boost inverters on alternating masters with one rail swap, and a static input that enters through a kit inverter into two more stages driving the outputs y and y_n. Each step is as follows:

- ``python3 -m ibel.block.phases`` reads the structural Verilog and the LEF of our cells and fails when the PHI or PHIB pin of a clocked master is not on the net its master implies (PHI on phi for NAME, on phib for NAME_r). The OpenROAD script checks the linked database again before anything is placed.
- OpenROAD (flow/block/block.tcl) reads the kit's technology and cell LEF and our LEF, builds CoreSite rows that alternate R0 and MX, and connects VDD, VSS, VDDP and VSSP with global_connect. phi and phib come from the netlist and are marked special.
- The grid has Metal1 followpins for VDD and VSS joined by a Metal1 and Metal2 ring. VSSP, phi, phib and VDDP are Metal3 stripes across every row at 0, 1.26, 2.52 and 3.78 um from the row's VSS edge (0.62, 0.22, 0.22 and 0.62 um wide), so in an MX row they are mirrored while the nets stay on their tracks. Every 76.8 um (160 sites) a column of four Metal4 straps (VSSP, VDDP, phi, phib, 0.44 um wide) runs to the top of the die, with Via3 where a strap crosses its own net's stripe, and the block's pins for these four nets sit at the top end of the first column.
- Each boost_vctap_1 in the netlist is placed, fixed, at the left of a strap column, filling the columns row by row from the bottom. The V_C straps then move to the tap's own Metal4 landings, so adding the tap needs only its LEF, its GDS and one netlist line per tap. The strap pitch is the one that the droop bench passes at both corners (V_C droop and strap pitch, Sweep). The 43.2 um test ring holds one column.
- Placement, kit fillers, global and detailed routing on Metal2 to Metal5. The run fails on any router violation and writes build/block/6_final.odb and 6_final.def.
- KLayout (flow/block/merge.py) writes build/block/6_final.gds from the DEF with the kit's layer map, with every cell's own GDS from build/gds and the kit's sg13g2_stdcell.gds in place of its abstract.

The script also counts the Metal3 tracks left for signals in every row of the routed database (build/block/metal3_room.txt). A track is blocked where a stripe or a cell's Metal3 lies within the spacing rule of a minimum-width wire on it.

.. list-table:: Metal3 tracks of 9 per row left for signals in the routed test block
   :header-rows: 1

   * - over
     - free tracks
     - heights from the VSS edge (um)
   * - kit cells and fillers
     - 4
     - 0.84, 1.68, 2.10, 2.94
   * - Boost inverters
     - 2
     - 0.84, 2.94
   * - a whole row holding an inverter
     - 2
     - 0.84, 2.94

Every row gives the same counts in either orientation, which agrees with the Cell layout note (Row frame). The test block routes with no violation, using Metal3 on the free tracks.

signoff's routed check passes on the test block (DRC with the kit's deck, LVS of 62 devices). With one boost_inv_1_r swapped for boost_inv_1 in the routed database, LVS fails with phi and phib crossed at that instance, which is the short that the two masters and the phase check exist to prevent.

.. list-table:: Run times on two cores (taskset), alone
   :header-rows: 1

   * - step
     - wall time (s)
   * - floorplan, phase check, grid and placement
     - 0.2
   * - global route
     - 0.1
   * - detailed route
     - 7.9
   * - make block in all, with the phase check and the GDS merge
     - 11.2
   * - signoff run --only routed (DRC and LVS of the block)
     - 10.4

The block-level fault that puts one gate on the wrong master is planted after the phase-assignment script has run, in the routed netlist, so that it reaches the bit-error row it is meant to fail. The fault entry names that row as the check expected to fail.
