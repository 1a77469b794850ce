# IBEL Boost Logic cells for IHP SG13G2

IBEL is a charge-recovery cell library for IHP SG13G2 on the Boost Logic scheme of "A 1.1GHz Charge-Recovery Logic" (Sathé, Chueh and Papaefthymiou, ISSCC, paper 21.5). Each gate evaluates on a small DC logic supply V_C = VDDP - VSSP centred at VDD/2, and a cross-coupled boost pair on the resonant power-clocks PHI and PHIB then swings its dual-rail outputs to full rail. The charge that a boost puts on an output returns to the clock tank when the outputs recover. The cells are row cells of the kit's CoreSite and abut sg13g2_stdcell cells in 3.78 um rows.

The cells so far are the Boost inverter and the Boost latch, each in two masters (boost_inv_1 and boost_lat_1 with PHI on clock track 1, boost_inv_1_r and boost_lat_1_r with PHI on clock track 2), and the V_C tap boost_vctap_1, which lands the V_C straps on the rails and decouples them. The latch stores Y = EN ? D : Y at each boost edge in a mux on PHI with a feedback buffer on PHIB. OpenROAD places and routes a test ring of them with kit cells on every run. The rest of the release (XOR2, AND2, sense and termination cells, the PRBS7 block and the energy study) is listed in signoff/pending until it is built.

The corners span VDD 1.08 to 1.32 V and -40 to 125 C. The ratings are measured at the slow corner, 125 C, and do not hold cold (release:study:f_pc).

## Commands

| command | what it does |
|---|---|
| `make` | the main job: writes every cell's schematic and layout from source (Magic in batch) and the LEF views, places and routes the test block with OpenROAD after checking that every PHI pin sits on its master's net (`make block`), extracts the cells with `signoff extract`, checks that Y and Y_N, and each foot in both masters, see the same clock coupling (`make coupling`), characterises them in ngspice into Liberty and Verilog, runs the second-simulation cross-check of the committed Liberty, runs `signoff run signoff/boost.toml`, then compares the bench figures of that run with a second simulation (`make benchcheck`) and the droop bench's rail drops with j r P^2 / 8 (`make droopcheck`) |
| `make check` | the unit tests (`pytest`), then the main job; this is the test command that `.ci/run` calls |

Both set up what they need: the first run makes a venv in build/venv over `$PYTHON_EXE` (or python3) with the pinned packages of requirements.txt. `bash .ci/run` adds the Debian packages it uses, runs `make check` and prints signoff/pending.

Other targets: `make cells`, `make extract`, `make coupling`, `make char`, `make crosscheck`, `make signoff` and `make benchcheck` run the steps of the main job one at a time, each on what the step before it built (notes Timing views of the Boost masters, Inverter benches and planted faults, and Latch benches), `make views` copies freshly built schematics, LEF, Liberty and Verilog over the committed ones, `make study` reruns the logic-stage study (note Logic-stage study of the Boost inverter; the rating's clock-charge check is `python3 -m study.clock_charge`), `make rating` runs the rating and energy study of the inverter, AND2 and latch stacks into study/rating.csv (same note, hours of ngspice, reusing the rows already there), `make candidates` runs the choice of the inverter's sizes at the specification's V_C into study/candidates.csv (same note, Choice at the specification's V_C), `make lat-candidates` the latch's into study/lat_candidates.csv (same note, Latch candidates), and `make route-probe` routes a few inverters in every orientation beside a kit cell with OpenROAD (not part of CI). The layout template, on which every Boost gate is a short description, and its rules for later cells are in the note Cell layout.

## Tools

The project needs these on PATH, with `PDK_ROOT` pointing at a tree that holds ihp-sg13g2:

- `signoff`, the project's sign-off. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending.
- Magic, Netgen, ngspice (with the kit's OSDI models), OpenROAD, Icarus Verilog, KLayout and its Python module (`$PYTHON_EXE`), and Python 3.11 or newer.

## Layout of the tree

| folder | contents |
|---|---|
| cells/ | sizes.toml (every device size) and one folder per cell with its schematic and its Verilog model, generated from the typical Liberty |
| ibel/ | topology of each cell, the schematic writer, the layout generator (ibel/layout) and the characteriser (ibel/char) |
| lef/ | committed LEF views, equal to a rebuild |
| lib/ | committed Liberty, one file per corner, equal to a rebuild |
| benches/ | SPICE testbenches: inv_*.sp and lat_*.sp are written by `python3 -m ibel.benches` from cells/sizes.toml and signoff runs them; benches/char holds the second simulations |
| flow/ | OpenROAD scripts (flow/block for the routed test block, flow/route_probe for `make route-probe`) and flow/budget, which times the steps of CI |
| study/ | study drivers and their committed results |
| signoff/ | the specification's limits, the sign-off configuration and the pending list |
| doc/ | engineering notes and the design review table |
| tests/ | unit tests, with cases/ (inputs written here), fixtures/ (files from elsewhere) and faults/ (the planted faults that signoff's faults check applies) |

Generated files say so in their first lines and are committed with their generator. GDS, extraction output and waveforms are never committed.
