* One master left standing in boost for 100 us: a second simulation of its leakage
.include run.inc

* The cell evaluates A = 1 with PHI high, boosts Y = 0 at 1.5 ns and then
* stands, so that every node settles to its DC level. A loose tolerance or a
* longer step lets the latch drift by tens of millivolts, which reads as
* microwatts.
vphi phi 0 pwl(0 {vdd} 1n {vdd} 2n 0)
vphib phib 0 pwl(0 0 1n 0 2n {vdd})
va a 0 {vdd}
va_n a_n 0 0
vvdd vdd 0 {vdd}
vvddp vddp 0 {vddp}
vvssp vssp 0 {vssp}
vvss vss 0 0

.meas tran y_end find v(y) at = 100u
.meas tran n_end find v(y_n) at = 100u
.meas tran power find par('-vdd * i(vvdd) - vddp * i(vvddp) - vssp * i(vvssp) - vdd * i(vphib) - vdd * i(va)') at = 100u

.option method=gear reltol=1e-5 abstol=1e-15
.tran 10p 100u 0 10n
.control
set num_threads=1
run
quit
.endc
.end
