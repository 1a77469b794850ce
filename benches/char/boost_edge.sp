* Boost edge of one master: a second simulation of the characteriser's table entries
.include run.inc

* CLOCK AND DATA EDGES
* Half-cosine edges drawn from the slew, as B-sources on the analytic cosine.
* span is the length of an edge whose 80 to 90 percent part lasts one slew.
.param half_turn = {4 * atan(1)}
.param ratio = {half_turn / (acos(-0.8) - acos(-0.6))}
.param span = {slew * ratio}
.param quick = {50p * ratio}
.param t1 = 2n t2 = 4n t3 = 6n tstop = 8n
.func down(tc, width) {time < tc - width / 2 ? 1 : time > tc + width / 2 ? 0 : 0.5 * (1 + cos(half_turn * (time - tc + width / 2) / width))}

* PHI boosts at t1, recovers at t2 and makes the measured boost edge at t3,
* swinging swing times VDD about VDD/2 (1 for the Liberty's entries). A goes
* from 1-data to data at tdata and back at treturn, from rail to rail.
bphi phi 0 v = {vdd} * (0.5 + swing * (down(t1, quick) - down(t2, quick) + down(t3, span) - 0.5))
bphib phib 0 v = {vdd} - v(phi)
ba a 0 v = {vdd} * ((1 - data) + (2 * data - 1) * (down(treturn, quick) - down(tdata, quick)))
ba_n a_n 0 v = {vdd} - v(a)

* SUPPLIES AND LOADS
vvdd vdd 0 {vdd}
vvddp vddp 0 {vddp}
vvssp vssp 0 {vssp}
vvss vss 0 0
cy y 0 {load}
cy_n y_n 0 {load}

* MEASURES
* Y rises when data is 0, Y_N when it is 1; the last crossing is the measured edge.
.param yfrom = {vdd * (data ? 0.2 : 0.8)} yto = {vdd * (data ? 0.1 : 0.9)}
.param nfrom = {vdd * (data ? 0.8 : 0.2)} nto = {vdd * (data ? 0.9 : 0.1)}
.meas tran tclock when v(phi) = {vdd / 2} fall = last
.meas tran ty when v(y) = yfrom cross = last
.meas tran tyto when v(y) = yto cross = last
.meas tran tn when v(y_n) = nfrom cross = last
.meas tran tnto when v(y_n) = nto cross = last
.meas tran delay_y param = 'ty - tclock'
.meas tran slew_y param = 'abs(tyto - ty)'
.meas tran delay_n param = 'tn - tclock'
.meas tran slew_n param = 'abs(tnto - tn)'
.meas tran y_end find v(y) at = tstop
.meas tran n_end find v(y_n) at = tstop
.meas tran energy integ par('-vdd * i(vvdd) - vddp * i(vvddp) - vssp * i(vvssp)') from = {t3 - span / 2} to = tstop
.meas tran q_phi integ par('-i(bphi)') from = {t3 - span / 2} to = tstop
.meas tran q_phib integ par('-i(bphib)') from = {t3 - span / 2} to = tstop

.option method=gear reltol=1e-4
.tran 0.25p 8n 0 1p
.control
set num_threads=1
run
quit
.endc
.end
