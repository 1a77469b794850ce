Cell layout
===========

Every Boost cell is a row cell of the kit's CoreSite (0.48 um by 3.78 um). It abuts sg13g2_stdcell cells and our own in either order and flip, and the next row up or down is a mirror image that shares the edge rails. The layouts are drawn by ``python3 -m ibel.layout.build``, which writes Magic Tcl from the sizes in cells/sizes.toml, runs Magic in batch to write the .mag and GDS, and writes the LEF abstract from the same shapes. No kit cell is read or copied.

Row frame
---------

The frame follows the kit's cells on Metal1 and below, and adds the Boost rails on Metal3. Heights are from the cell's VSS edge.

.. list-table::
   :header-rows: 1

   * - item
     - layer
     - centre (um)
     - width (um)
     - net
   * - VSS rail, substrate tap under it
     - Metal1, Activ with pSD
     - 0
     - 0.44 (tap 0.30)
     - VSS
   * - VDD rail, N-well tap under it
     - Metal1, Activ in NWell
     - 3.78
     - 0.44 (tap 0.30)
     - VDD
   * - VSSP rail
     - Metal3
     - 0
     - 0.62
     - VSSP
   * - clock track 1
     - Metal3
     - 1.26
     - 0.22
     - phi in a block
   * - clock track 2
     - Metal3
     - 2.52
     - 0.22
     - phib in a block
   * - VDDP rail
     - Metal3
     - 3.78
     - 0.62
     - VDDP

Metal3 routing tracks are 0.42 um apart (the tech LEF's pitch) and a row is nine of them high, so in rows that start on that grid the clock tracks sit on routing tracks 3 and 6 and block only those. The 0.62 um rails block the routing track next to each edge as well. Of the nine tracks in a row, four stay free for signals over kit cells (0.84, 1.68, 2.10 and 2.94 um) and two over a Boost inverter (0.84 and 2.94 um), whose foot wires (below) block the two between the clock tracks. A clock track is 0.47 ohm per um (0.103 ohm per square).

The N-well runs from 1.75 um to 4.17 um and 0.24 um past each side, as in the kit's cells. Tap contacts sit on the 0.48 um site grid. The plain master (NAME) ties PHI to track 1 and PHIB to track 2, and NAME_r the other way round. In a block, track 1 carries phi and track 2 phib in every row, whatever its orientation, and the power grid continues the Metal3 rails over kit cells as stripes at the same heights.

Rules for every cell
--------------------

- Metal2 stays at least 0.105 um inside the top and bottom edges, so that the mirrored row's Metal2 and Via2 keep their spacing. The Via2 cuts onto VDDP and VSSP therefore sit inside that margin, which is why these two rails are 0.62 um wide rather than the 0.44 um of the Metal1 rails.
- Nothing but the rails reaches a cell side. Inner Metal1 keeps 0.23 um and Metal2 0.275 um from the sides.
- The well and substrate ties are drawn as plain tap diffusion (Magic's nsd and psd). Magic's ntap and ptap types stand for the kit's ntap1 and ptap1 tie resistors, and ntap also grows nBuLay under the well.
- Signal pins are on Metal1 with a column of Metal1 that a Via1 can land on, and outputs also carry their Metal2. The Metal2 stubs and risers of VDDP, VSSP, PHI and PHIB are obstructions in the LEF, so the router only ever reaches these nets on Metal3.

Template of the Boost gates
---------------------------

Every Boost gate is drawn by one template (ibel/layout/template.py) from a short description of its two sides: for each side the output, its foot, and its NMOS and PMOS devices from the centre outwards, each with its schematic name, its role (boost_n, tree, footer, boost_p or header), its two diffusion nets and its gate net. The gate nets of a side's tree devices are its inputs. The sizes of each device group come from cells/sizes.toml, and the row frame, rails, clock tracks, Metal3 rules and pins below are the template's. The inverter (ibel/layout/inverter.py) is its first description.

A tree may be one device high, or two in series, and may hold devices in parallel, with one or two inputs a side:

- The inner input (the first tree device's) is contacted on the input row just above the tree and runs out to the outer pin column. The outer input is contacted on row B, beyond the last column that row B already uses on that side, and runs out on row B to the inner pin column, which starts at row B so that the inner input's wire passes under it.
- A node inside a tree (between two devices in series) has no wire, so it must fall on one column. Series devices of one finger each do this.
- The generator refuses a side with three or more inputs, an arrangement whose tree node falls on several columns, and an outer input that would meet row B, each with a message.

An AND2-shaped description (Y falls through A_N or B_N in parallel, Y_N through A over B, single-finger tree devices and a single-finger header), built in a scratch copy with a schematic of its own, passed signoff's drc, lvs and abutment. Its description is kept in tests/test_layout.py, whose tests draw it without Magic. With a header of two fingers its right side had no arrangement, because the header's second drain column put Y_N's row B over the outer input.

A side with more inputs gives each tree input a route instead (``Route`` in the template):

- the row of its gate contact: the input row, or one of two lanes above row C (2.30 and 2.68 um), which only gates with no PMOS above them can reach;
- how it leaves the contact: to a pin column in the pin region (``pin``), on Metal2 up or down to a Metal3 channel or a lane (``drop``), along its row to a column in the pin region that the cell joins further (``connector``), or not at all, where the cell draws the rest (``out``).

Pin columns of such a side run down from the input row to 0.40 um, so that rows B and C and the lanes pass over the pin region to the next stage. A pin that only a channel reaches (``extra_pins``) is the same low column with a Metal2 stub up to its channel. The Metal3 channels are each 0.20 um wide and 0.21 um or more from the rails and clock tracks: 0.73 um (low), 1.68 and 2.09 um (middle_low and middle_high) or 1.89 um alone (middle, half way between the clock tracks, where a wire couples to both clocks alike), and 3.05 um (top). A Metal2 lane (bottom) runs under the VSSP rail, 0.105 to 0.305 um, and can cross a stage's centre below every riser there. A drop takes the nearest column within a pitch where its Metal2, its Via1 and Via2 and its Metal1 pad keep their spacing to everything drawn before it, and stops with a message naming the net and the channel when there is none. A side with routes keeps a pitch of at least 0.63 um, because its drops sit between gates.

A cell may hold several stages side by side (``Floorplan(gate, cell, origin=...)`` draws one stage into a shared drawing), and a stage's ``clocks`` name the clock of its boost NMOS sources and footers and that of its boost PMOS and headers. A stage on PHIB takes its Via2 cuts to the other track from a stage on PHI in the same master. A foot given as None is a single diffusion column and gets no wire. ``clock_row`` puts a side's footer contacts and their clock wire on row B, where its own output's row C would cross them.

Each device group is drawn at its own length from cells/sizes.toml. The column pitch follows the longest gate of the cell, the gate and a contact between gates with 10 nm to spare, so that the NMOS and PMOS columns stay one above the other. A boost pair of two lengths changes poly width under its gate contact, between the NMOS and the PMOS. Where two devices share a contact column, the diffusion of the wider one runs past the column only as far as its own source/drain extension needs, which a shorter gate in a longer pitch does not.

Inverter
--------

The inverter is drawn about a centre column that holds the boost sources, PHI in the NMOS and PHIB in the PMOS. The boost pair, the tree and its own footer go outwards on either side, Y and its devices on the left and Y_N and its devices on the right::

    NMOS  VSSP |MF0 PHI| foot0 |MT0 A| Y |MBN0 Y_N| PHI |MBN1 Y| Y_N |MT1 A_N| foot1 |MF1 PHI| VSSP
    PMOS                VDDP |MH0 PHIB| Y |MBP0 Y_N| PHIB |MBP1 Y| Y_N |MH1 PHIB| VDDP

A device of several fingers alternates its two nets along the chain, so three boost fingers read PHI, Y, PHI, Y outwards from the centre. Where the next device cannot share the last contact column (after two boost fingers, which end on PHI), a diffusion break takes one gate position. The generator tries every such arrangement of each side and keeps the narrowest one whose wiring does not collide, and it stops with a message when none fits. Each finger count adds one column, and the cell grows by whole sites. At the chosen sizes (2/2/3/2/2 fingers, the tree and footer at 0.24 um and the boost NMOS at 0.18 um) the pitch is 0.63 um and both masters are 14.40 um wide (30 sites). The same fingers at 0.13 um gave 0.52 um and 12.00 um (25 sites). The PHI riser, the A or A_N pin column and the PHIB riser beyond the chains take one pitch and 1.32 um on each side. The NMOS chain is bottom-aligned at 0.48 um, the nearest its gates may come to the substrate tap's pSD (pSD.j), and the PMOS chain is top-aligned at 2.99 um. Where two devices of different width share a contact column, the wider diffusion runs 0.035 um past the contact so that it keeps its own source/drain extension (Act.c).

Wiring:

- The boost gates run as straight poly from the NMOS to the PMOS. The left ones (gate Y_N) are contacted on row B and the right ones (gate Y) on row C, two Metal1 rows between the NMOS and the PMOS. Row B carries Y_N from those contacts to every Y_N drain, and row C carries Y from every Y drain to the right-hand contacts. Each drain column reaches its row through a Metal2 riser that also joins the NMOS and PMOS drains above each other.
- The tree's fingers share a poly bar just above the tree with one contact at the outer finger. The A (or A_N) wire runs from there outwards on Metal1, over the tree and footer columns, to a pin column of Metal1 beyond the chains. Contacts on tree and footer columns stay within the tree's height to leave room for that wire.
- Each footer's gates are contacted on row C and joined to a PHI riser one column beyond the chains. Every NMOS PHI column has its own riser, and all of them span both clock tracks.
- The PMOS PHIB columns rise on Metal1 to a wire above the PMOS that joins the header gates and ends on a PHIB riser at each side of the cell.
- Each foot joins its columns on a short Metal3 wire between the clock tracks, at 1.93 um.
- VSSP and VDDP columns drop and rise on Metal2 to the Metal3 rails.
- The contacts of the boost sources (PHI below, PHIB above) stay in the outer 0.50 um of the diffusion, away from rows B and C.

The masters differ only in the Via2 cuts that tie the PHI and PHIB risers to a track.

Clock coupling
~~~~~~~~~~~~~~

The layout is symmetric about the centre column apart from the two output rows, so Y and Y_N see the same clock wiring. Row B lies next to the NMOS and its PHI source diffusion, and row C next to the PMOS and its PHIB source diffusion and below the header poly ends on the left. This leaves Y with more coupling to PHIB than Y_N, and Y_N with slightly more to PHI. The foot wires sit between the clock tracks, 40 nm above half way, because each foot's Metal2 risers cross track 1 and not track 2. Extraction of both masters put the balance there.

``python3 -m ibel.layout.coupling`` (``make coupling``, in every CI run) reads both extracted netlists and fails when Y and Y_N differ by more than 20 percent of the larger in their coupling to one clock, or when a foot's coupling to one clock differs by more than 20 percent between the masters. The layout of the previous release (one finger, a shared foot on Metal3 beside track 1) had 0.36 against 0.46 fF to PHI and 0.38 against 0.24 fF to PHIB, and would fail it.

.. list-table:: Extracted coupling to the clocks at the chosen sizes (fF), from ``make extract coupling`` on commit a267e6e (build/coupling/report.txt)
   :header-rows: 1

   * - net
     - boost_inv_1, PHI
     - boost_inv_1, PHIB
     - boost_inv_1_r, PHI
     - boost_inv_1_r, PHIB
   * - Y
     - 0.609
     - 0.431
     - 0.607
     - 0.435
   * - Y_N
     - 0.638
     - 0.351
     - 0.631
     - 0.359
   * - foot0
     - 0.603
     - 0.318
     - 0.608
     - 0.312
   * - foot1
     - 0.604
     - 0.318
     - 0.609
     - 0.313

Y and Y_N differ by 18.6 percent in their coupling to PHIB in boost_inv_1, close to the 20 percent that make coupling allows. Row C (Y) lies next to the PMOS and its PHIB source diffusion.

Output and foot wiring
~~~~~~~~~~~~~~~~~~~~~~

The wiring that extraction puts on each output and foot is the sum of its extracted capacitors, to every other net. The devices' own gate and junction capacitance is not in it. The 0.13 um cell is the previous committed layout, extracted in the clean-clone run at b08dcbe, and the chosen cell was extracted by ``make extract`` on commit a267e6e.

.. list-table:: Extracted wiring of boost_inv_1 beside the gate and diffusion width that the devices put on each net
   :header-rows: 1

   * - net
     - gate width
     - diffusion width
     - wiring, 2/2/3/2/2 at 0.13 um
     - wiring, chosen set
   * - Y
     - 3.2 um
     - 5.6 um
     - 3.35 fF
     - 3.00 fF
   * - Y_N
     - 3.2 um
     - 5.6 um
     - 3.30 fF
     - 2.95 fF
   * - foot0
     - none
     - 3.2 um
     - 2.27 fF
     - 2.03 fF
   * - foot1
     - none
     - 3.2 um
     - 2.28 fF
     - 2.04 fF

The chosen cell is five sites wider and carries a tenth less wiring on each net, because its 0.63 um pitch moves the wires and risers further apart and more of the diffusion between gates belongs to the devices. Of Y's 3.00 fF, 0.71 fF is to Y_N, 0.61 fF to PHI, 0.44 fF to foot0, 0.43 fF to PHIB and 0.75 fF to VSS, VDD and VDDP together. Of foot0's 2.03 fF, 0.60 fF is to PHI, 0.44 fF to Y and 0.32 fF to PHIB.

One change took out wiring that the devices did not need. An output column with drains on one side of the cell only used to carry its Metal2 riser across both output rows. Each riser now stops at its own output row, so it crosses the other output's row only where it joins an NMOS drain below to a PMOS drain above. At the chosen sizes every output column has both, so the change leaves this cell's shapes as they were. With a single-finger tree (h2x80-f3x80-p2-t1-L131313) it takes 4 percent off the outputs' Metal2.

The rest is set by the floorplan. The two output rows must run side by side across the centre, each from its own drains to the boost gates of the other side, and the risers that join each NMOS drain to the PMOS drain above it cross the other row there, which gives the coupling between Y and Y_N. Every PHI column rises past both clock tracks, so that the two masters differ only in Via2, and the output risers cross clock track 1, which gives the coupling to the clocks. Each foot has three columns (the two outer columns of the tree and the middle one of the footer) joined on Metal3 between the clock tracks, where the Metal3 balances the foot's coupling between the masters, and that wire lies over row C, which gives foot0 its coupling to Y. make coupling still passes.

Pins
~~~~

.. list-table::
   :header-rows: 1

   * - pin
     - direction and use
     - layer
   * - A, A_N
     - input, signal
     - Metal1 column beyond the chains
   * - Y, Y_N
     - output, signal
     - Metal1 rows and Metal2 risers
   * - PHI, PHIB
     - input, clock
     - Metal3 track
   * - VDDP, VSSP
     - power, ground
     - Metal3 rail
   * - VDD, VSS
     - power, ground (abutment)
     - Metal1 rail

Sizes the floorplan can take
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every device is 1 to 3 fingers, and its width in cells/sizes.toml is the total over its fingers, which must split into equal fingers on the 5 nm grid. Each device group takes a length from 0.13 to 0.30 um on the 5 nm grid, and the groups may differ. Lengths move only the pitch, so the limits on widths below hold at every length. W_N is the widest NMOS finger, W_P the widest PMOS finger and W_tree the tree's finger:

- W_N + W_P <= 1.605 um and W_tree + W_P <= 1.27 um, so that rows B and C fit between the NMOS and the PMOS;
- W_N <= 0.96 um, to keep 0.31 um from the N-well (NW.d), and W_P <= 0.93 um, to stay 0.31 um inside it (NW.c);
- every finger at least 0.30 um, so that a contact fits;
- boost_n and boost_p with the same number of fingers, because their gates are one straight poly line each;
- every length from 0.13 to 0.30 um, on the 5 nm grid.

The generator stops with a message naming the limit when a sizes table breaks one of these, and tests/test_layout.py holds a table just past each of them. A footer finger of 1.00 um, the widest of the rating study's sweep, breaks the first of them (W_N + W_P is 1.80 um with the 0.80 um PMOS). Each finger count of each group, varied one at a time from 3/2/3/3/3, and the sets 1/1/1/1/1, 2/2/2/2/2 and 2/2/3/2/2 were built with Magic in scratch copies and passed signoff's drc, abutment and lvs. With lengths, five sets were built the same way at 2/2/3/2/2 fingers: every group at 0.30 um, the boost PMOS alone at 0.30 um, the header alone at 0.30 um, the tree at 0.18 um with the boost NMOS at 0.24 um, and the footer at 0.30 um with the boost NMOS at 0.18 um and the boost PMOS at 0.24 um. All passed signoff's drc, abutment and lvs, as does the chosen set in every CI run, and lvs failed on a schematic whose tree length differed from the drawn one. That sweep is not part of CI, which checks the committed sizes. Cell widths for the rating study's sets come from ``ibel.layout.inverter.cell_sites``, which draws the set without Magic.

Latch
-----

boost_lat_1 is two stages on the template: the mux on PHI (34 sites) and its feedback buffer on PHIB (22 sites) to its right, 26.88 um in all (56 sites) at the sizes of cells/sizes.toml. Each mux tree holds a load branch and a hold branch, each over a one-finger footer of its own, so that every node below an output is one diffusion column and needs no wire. The load branch lies under the header and the hold branch beyond the footers, where no PMOS lies over its gates and they can reach the lanes::

    mux, right side from the centre outwards (the left side mirrors it with Y, D_N and Q_N,
    and takes D_N on top of its load branch and EN below it)
    NMOS  PHI |MBN1| Y_N |MBN1| PHI   Y_N |EN| load1 |D| foot1 |MF1| VSSP |MF5| foot5 |Q| hold1 |EN_N| Y_N
    PMOS  PHIB |MBP1| Y_N |MBP1| PHIB   Y_N |MH1| VDDP

    buffer, left side (the right side mirrors it with Q_N and Y)
    NMOS  PHIB |MBN2| Q |MBN2| PHIB   Q |Y_N| foot2 |MF2| VSSP
    PMOS  PHI |MBP2| Q |MBP2| PHI   Q |MH2| VDDP

Footer contacts on a side's own output row must lie beyond every column of that output, which the generator checks. The buffer may take a header of two fingers (a break of two gate positions, ``breaks = 2``, moves its right tree and footer clear of the second header gate), but the mux's Y then finds no column to the middle channel past the right side's PMOS, and the generator refuses such a set with a message.

The study's latch stack shares one three-finger footer between the branches of a tree, and its feet then fall on several columns with no free Metal3 to join them (design review row 54).

.. list-table::
   :header-rows: 1

   * - net
     - from
     - to
     - route
   * - D
     - pin column (low, in the mux's right pin region)
     - the right load branch's lower gate
     - input row
   * - D_N
     - pin column in the mux's left pin region
     - the left load branch's upper gate
     - Metal2 up to the balanced middle channel (1.89 um) over the left side only
   * - EN
     - pin column in the mux's left pin region
     - both load branches' EN gates (input row)
     - input row on the left, then the bottom Metal2 lane under the VSSP rail across the centre
   * - EN_N
     - pin column in the mux's right pin region
     - both sides' EN_N gates (lane 2)
     - low channel
   * - Y
     - row C of the mux, extended right past the right side's PMOS
     - the buffer's right tree gate
     - middle channel at 1.89 um, half way between the clock tracks
   * - Y_N
     - row B of the mux, right side
     - the buffer's left tree gate
     - row B over the pin regions, down a connector to the input row
   * - Q
     - row C of the buffer, left side
     - the mux's right hold gate (lane 1)
     - row C to the connector column, up to lane 1 and along it
   * - Q_N
     - row B of the buffer, right side
     - the mux's left hold gate (lane 1)
     - top channel

Y and Q_N cross the whole cell and Y_N and Q reach the buffer next door on Metal1, so the pairs cannot carry the same wire. What the boost needs is that a boost edge, on which PHI and PHIB move in opposite directions, pushes Y no harder than Y_N, and that holds when each output couples to the two clocks about equally. Y therefore crosses the cell half way between the clock tracks. In the first layout Y ran on the top channel beside track 2, and the extracted latch never loaded at any frequency on the study's chain (design review row 55). On the extracted cell (``signoff extract``, typical capacitance) Y now has 9.6 fF, 3.2 fF of it to PHI and 2.4 fF to PHIB, and Y_N 6.4 fF with 1.6 and 0.6 fF, so a full-swing boost edge moves the difference of the two by about 70 mV where it moved about 390 mV before. Q_N has 9.3 fF (0.5 fF to PHI, 3.8 fF to PHIB) against Q's 4.5 fF (0.9 and 1.3 fF), an imbalance that the buffer stood in the first layout. EN has 3.1 fF and EN_N 6.3 fF (2.0 fF of it to PHI), D 1.6 fF and D_N 2.3 fF, so the inputs do not load their drivers alike.

The four Metal3 wires (0.73, 1.89 and 3.05 um) and the Metal2 lane take the Metal3 routing tracks that stay free over kit cells and inverters (0.84, 1.68, 2.10 and 2.94 um), so no signal crosses a latch on Metal3. The routed test block (six rows, with both latch masters) routes with no violation.

The latch's own tests (tests/test_latch_layout.py) check that the two stages hold every device of the schematic once with its nets and size group, draw every group at each length from 0.13 to 0.30 um, refuse a length just past each limit, a second tree or footer finger (a node on several columns) and a tree too wide for its drops and rows, each with a message, and give identical Magic Tcl from two runs. They also refuse an input with no route, a pin column past the pin region, an unknown row, channel or exit, a drop with no room, two nets in one channel, a channel net with one drop, a footer contact inside its own output's row and a two-finger header.

V_C tap
-------

boost_vctap_1 sits under every pair of vertical Metal4 V_C straps in a Boost row. It lands a VSSP strap on the VSSP rail and a VDDP strap on the VDDP rail, and fills the rest of its width with MOS decoupling. It has no logic and no signal pin. The cell follows the row frame on Metal1 and Metal3 but carries no clock tracks, so in a block the power grid draws the phi and phib stripes over it as over kit cells.

.. list-table::
   :header-rows: 1

   * - port
     - use
     - layer
   * - VDDP
     - power
     - Metal3 rail, Metal4 landing
   * - VSSP
     - ground
     - Metal3 rail, Metal4 landing
   * - VDD, VSS
     - power, ground (abutment)
     - Metal1 rail

Floorplan:

- Each landing is a row of Via3 cuts on its rail at the height of the inverter's Via2 cuts (0.205 um from the edge), under a Metal4 pad as tall as the cut. A taller pad would face the mirrored row's pad across the edge closer than M4.b allows.
- Landings are centred on Metal4 tracks (0.48 um pitch, offset 0 in the tech LEF, so on site boundaries). VSSP takes the leftmost track that keeps its pad 0.105 um from the side, and VDDP the rightmost. Between the two pads there must be at least the wide-metal spacing (M4.e, 0.24 um). With three cuts per landing the pads are 1.11 um long and the cell is 7 sites (3.36 um) wide, the fewest that fit. The landings sit at 0.96 and 2.40 um.
- The NMOS decoupling (gate on VDDP, source, drain and bulk on VSS) fills the lower half from 0.48 to 1.44 um, and the PMOS (gate on VSSP, the rest on VDD) the N-well from 2.36 to 3.30 um. Both keep 0.33 um from the tap diffusion (pSD.i and pSD.j with their extensions). Source and drain columns run straight into the Metal1 rails.
- Each device's gates are joined by a poly bar on the side towards the other device, with one contact. A Metal2 riser from it goes to a Via2 on the gate's rail. The VDDP riser sits on the leftmost NMOS gate and the VSSP riser on the rightmost PMOS gate, which keeps each Via2 clear of its own rail's Via3 row.
- The PMOS diffusion keeps 0.65 um from the sides. Magic grows pSD 0.18 um around it, and some kit cells take their pSD 0.16 um past their own sides, so less than that breaks pSD.b at an abutment.

At the committed sizes the NMOS is two fingers of 0.96 by 0.92 um and the PMOS one finger of 0.94 by 1.38 um. A single PMOS finger gives 16.3 fF at typical against 11.7 fF for two fingers of 0.50 um, because the contact columns cost more width than the longer channel costs in resistance at 1.6 GHz.

A V_C landing must stay where the straps are, so the tap is placed in R0 or MX only. A flip about the vertical axis would swap the VSSP and VDDP landings under the straps.

Pins and decoupling
~~~~~~~~~~~~~~~~~~~

The LEF declares the Metal4 pads as pins of VDDP and VSSP together with their Metal3 rails. The block's straps lie on these pads, and a router treats an obstruction under a wire as a short. The gate risers and their pads stay obstructions, as in the inverter. The LEF of every cell is written from the same shapes as the GDS.

The tap has no Liberty view and no Verilog model. signoff's logic and arcs checks are replaced by the vctap_decap bench, which drives each Boost rail with a small signal at its operating point and reads the capacitance to the other rails at 1.6 GHz (1 / (2 pi 100 ps), the length of a phase's draw):

.. list-table:: Decoupling of boost_vctap_1 (fF), from ``signoff sim signoff/boost.toml vctap_decap`` on the extracted cell at this commit
   :header-rows: 1

   * - rail
     - typical
     - slow
     - row minimum
   * - VDDP
     - 22.8
     - 21.3
     - 16
   * - VSSP
     - 16.3
     - 15.4
     - 11

This decoupling does not hold the droop. At 20 mV it stores about 0.4 fC, while a single inverter draws 5.7 fC at a boost edge, so the Metal3 rails and the straps carry the droop budget. The minima sit about a quarter below the drawn figures, so that an open gate or a lost NMOS finger fails the bench. Each landing adds the resistance of its Via3 cuts (20 ohm per cut in the tech LEF, 6.7 ohm for three) in series with the rail, and the droop bench must count it.

Sizes the tap can take
~~~~~~~~~~~~~~~~~~~~~~

cells/sizes.toml gives the width in sites, the Via3 cuts per landing and each decoupling device. The generator stops with a message naming the limit when:

- the sites cannot hold both landings at their Metal4 spacing;
- a device's gates do not fit the width (Metal1 0.23 um from the sides for the NMOS, the pSD margin for the PMOS);
- the NMOS is wider than 0.96 um (NW.d), the PMOS wider than 1.24 um (NW.c), or both together leave less than 0.92 um for the two gate bars between them;
- a finger is narrower than 0.345 um, which leaves no room for a contact below the gate contact's Metal1;
- the two gate risers come closer than 0.41 um;
- a finger count is outside 1 to 4, a width does not split on the grid, or a length is off the 10 nm step.

tests/test_vctap.py holds a table just past each of these.

Checks
------

signoff's drc, abutment, lvs, pex, lef and original checks run on both masters of the inverter and the latch and on the V_C tap in every ``make`` run, and ``make coupling`` checks the clock balance of the extracted masters. The generator's own tests (tests/test_layout.py) cover its command line (a missing PDK, an unknown cell and the kit name nokit), identical Magic Tcl from two runs, every finger count of every device group, each of the size limits above with a table just past it, that the two masters differ only in Via2 and clock nets, the port order of the labels and the LEF, and that every metal shape is in the LEF as a pin or an obstruction.
