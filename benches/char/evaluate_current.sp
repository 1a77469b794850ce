* One inverter on power-clocks at fpc: a second simulation of the clock charge that does not return
.include run.inc

* Clocks as B-sources on the analytic cosine, data changing at phase a's
* trough, 4 fF on each output. The charge that each clock source delivers
* over cycles 4 to 19 is integrated.
.param half_turn = {4 * atan(1)}
.param period = {1 / fpc}
bphi phi 0 v = {vdd / 2} * (1 + cos(2 * half_turn * time / period))
bphib phib 0 v = {vdd} - v(phi)
va a 0 pulse(0 {vdd} {0.5 * period} 50p 50p {2 * period - 50p} {4 * period})
ba_n a_n 0 v = {vdd} - v(a)
vvdd vdd 0 {vdd}
vvddp vddp 0 {vddp}
vvssp vssp 0 {vssp}
vvss vss 0 0
cy y 0 4f
cy_n y_n 0 4f

.meas tran q_phi integ par('-i(bphi)') from = {4 * period} to = {20 * period}
.meas tran q_phib integ par('-i(bphib)') from = {4 * period} to = {20 * period}

.option method=gear reltol=1e-4
.tran {period / 400} {20 * period} 0 {period / 400}
.control
set num_threads=1
run
quit
.endc
.end
