* Boost latch holding a 1 and a 0 for 16 cycles each behind Boost drivers, with phb skewed against pha
* The latch and its drivers and loads are those of lane a of lat_hold at the corner's V_C. Run it
* from a folder that holds the kit's .spiceinit, conditions.inc (the corner's models and the
* parameters vdd, vc, fpc, phi_swing_min_pct, skew and step) and cells.inc (the latch under test and
* boost_inv_1_r), as tests/test_lat_loop.py lays them out. skew is in seconds, positive for phb late,
* and step is the time step as a fraction of a period.

.include conditions.inc
.include cells.inc

* POWER-CLOCKS
* pha has its crest at t = 0 and stays put, so every sample below is at a
* trough of the latch's own PHI.
.param swing = {phi_swing_min_pct / 100 * vdd / 2}
vpha pha 0 sin({vdd / 2} {swing} {fpc} 0 0 90)
vphb phb 0 sin({vdd / 2} {swing} {fpc} 0 0 {-90 - 360 * fpc * skew})

* DATA
* Ideal dual-rail inputs of the drivers, changing in the middle of their
* boost one period ahead of the latch's crest. Crests 0 to 3 warm up, 4 to 7
* load and end on a 1, 8 to 23 hold it, 24 to 28 load and end on a 0, and 29
* to 44 hold that. D toggles at every crest.
vda da 0 pulse({vdd} 0 {1 / fpc} 50p 50p {1 / fpc - 50p} {2 / fpc})
vda_n da_n 0 pulse(0 {vdd} {1 / fpc} 50p 50p {1 / fpc - 50p} {2 / fpc})
vena ena 0 pwl(0 {vdd} {7 / fpc} {vdd} {7 / fpc + 50p} 0 {23 / fpc} 0 {23 / fpc + 50p} {vdd}
+ {28 / fpc} {vdd} {28 / fpc + 50p} 0)
vena_n ena_n 0 pwl(0 0 {7 / fpc} 0 {7 / fpc + 50p} {vdd} {23 / fpc} {vdd} {23 / fpc + 50p} 0
+ {28 / fpc} 0 {28 / fpc + 50p} {vdd})

* SUPPLIES
vvdd vdd 0 {vdd}
vvddp vddp 0 {vdd / 2 + vc / 2}
vvssp vssp 0 {vdd / 2 - vc / 2}

* LANE
* Drivers boosted on the latch's PHIB, and two inverter inputs on its PHIB
* as the load, with 2 fF of wire on every rail
xd da da_n dr_n dr phb pha vddp vssp vdd 0 boost_inv_1_r
xen ena ena_n enr_n enr phb pha vddp vssp vdd 0 boost_inv_1_r
xlat dr dr_n enr enr_n y y_n pha phb vddp vssp vdd 0 boost_lat_1
xl0 y y_n l0 l0_n phb pha vddp vssp vdd 0 boost_inv_1_r
xl1 y y_n l1 l1_n phb pha vddp vssp vdd 0 boost_inv_1_r
cwy y 0 2f
cwy_n y_n 0 2f
cwdr dr 0 2f
cwdr_n dr_n 0 2f
cwenr enr 0 2f
cwenr_n enr_n 0 2f

.option method=gear
.tran {step / fpc} {45 / fpc} 0 {step / fpc}

* APPLIED SKEW
* pha's tenth rise and phb's tenth fall through VDD/2, which coincide with
* no skew
.meas tran pha_rise when v(pha)={vdd / 2} rise=10
.meas tran phb_fall when v(phb)={vdd / 2} fall=10

* LOADED SAMPLES
* Y and Y_N in the middle of the latch's boost after the last crest of each
* load
.meas tran y_07 find v(y) at={7.5 / fpc}
.meas tran yn_07 find v(y_n) at={7.5 / fpc}
.meas tran y_28 find v(y) at={28.5 / fpc}
.meas tran yn_28 find v(y_n) at={28.5 / fpc}

* HELD SAMPLES
* The same after each held crest
.meas tran y_08 find v(y) at={8.5 / fpc}
.meas tran yn_08 find v(y_n) at={8.5 / fpc}
.meas tran y_09 find v(y) at={9.5 / fpc}
.meas tran yn_09 find v(y_n) at={9.5 / fpc}
.meas tran y_10 find v(y) at={10.5 / fpc}
.meas tran yn_10 find v(y_n) at={10.5 / fpc}
.meas tran y_11 find v(y) at={11.5 / fpc}
.meas tran yn_11 find v(y_n) at={11.5 / fpc}
.meas tran y_12 find v(y) at={12.5 / fpc}
.meas tran yn_12 find v(y_n) at={12.5 / fpc}
.meas tran y_13 find v(y) at={13.5 / fpc}
.meas tran yn_13 find v(y_n) at={13.5 / fpc}
.meas tran y_14 find v(y) at={14.5 / fpc}
.meas tran yn_14 find v(y_n) at={14.5 / fpc}
.meas tran y_15 find v(y) at={15.5 / fpc}
.meas tran yn_15 find v(y_n) at={15.5 / fpc}
.meas tran y_16 find v(y) at={16.5 / fpc}
.meas tran yn_16 find v(y_n) at={16.5 / fpc}
.meas tran y_17 find v(y) at={17.5 / fpc}
.meas tran yn_17 find v(y_n) at={17.5 / fpc}
.meas tran y_18 find v(y) at={18.5 / fpc}
.meas tran yn_18 find v(y_n) at={18.5 / fpc}
.meas tran y_19 find v(y) at={19.5 / fpc}
.meas tran yn_19 find v(y_n) at={19.5 / fpc}
.meas tran y_20 find v(y) at={20.5 / fpc}
.meas tran yn_20 find v(y_n) at={20.5 / fpc}
.meas tran y_21 find v(y) at={21.5 / fpc}
.meas tran yn_21 find v(y_n) at={21.5 / fpc}
.meas tran y_22 find v(y) at={22.5 / fpc}
.meas tran yn_22 find v(y_n) at={22.5 / fpc}
.meas tran y_23 find v(y) at={23.5 / fpc}
.meas tran yn_23 find v(y_n) at={23.5 / fpc}
.meas tran y_29 find v(y) at={29.5 / fpc}
.meas tran yn_29 find v(y_n) at={29.5 / fpc}
.meas tran y_30 find v(y) at={30.5 / fpc}
.meas tran yn_30 find v(y_n) at={30.5 / fpc}
.meas tran y_31 find v(y) at={31.5 / fpc}
.meas tran yn_31 find v(y_n) at={31.5 / fpc}
.meas tran y_32 find v(y) at={32.5 / fpc}
.meas tran yn_32 find v(y_n) at={32.5 / fpc}
.meas tran y_33 find v(y) at={33.5 / fpc}
.meas tran yn_33 find v(y_n) at={33.5 / fpc}
.meas tran y_34 find v(y) at={34.5 / fpc}
.meas tran yn_34 find v(y_n) at={34.5 / fpc}
.meas tran y_35 find v(y) at={35.5 / fpc}
.meas tran yn_35 find v(y_n) at={35.5 / fpc}
.meas tran y_36 find v(y) at={36.5 / fpc}
.meas tran yn_36 find v(y_n) at={36.5 / fpc}
.meas tran y_37 find v(y) at={37.5 / fpc}
.meas tran yn_37 find v(y_n) at={37.5 / fpc}
.meas tran y_38 find v(y) at={38.5 / fpc}
.meas tran yn_38 find v(y_n) at={38.5 / fpc}
.meas tran y_39 find v(y) at={39.5 / fpc}
.meas tran yn_39 find v(y_n) at={39.5 / fpc}
.meas tran y_40 find v(y) at={40.5 / fpc}
.meas tran yn_40 find v(y_n) at={40.5 / fpc}
.meas tran y_41 find v(y) at={41.5 / fpc}
.meas tran yn_41 find v(y_n) at={41.5 / fpc}
.meas tran y_42 find v(y) at={42.5 / fpc}
.meas tran yn_42 find v(y_n) at={42.5 / fpc}
.meas tran y_43 find v(y) at={43.5 / fpc}
.meas tran yn_43 find v(y_n) at={43.5 / fpc}
.meas tran y_44 find v(y) at={44.5 / fpc}
.meas tran yn_44 find v(y_n) at={44.5 / fpc}

.control
set num_threads=1
.endc
.end
