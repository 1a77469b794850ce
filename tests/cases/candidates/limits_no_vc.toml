# limits.toml without the slow corner's vc
kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "typ_1p20V_25C"
process = "tt"
vdd = 1.20
temp = 25
res = "typ"
cap = "typ"
params = { vc = 0.38, vc_floor = 0.35, fpc = 0.5e9, phi_swing_min_pct = 90, skew_ps = 20 }

[[corner]]
name = "slow_1p08V_125C"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
params = { vc_floor = 0.35, fpc = 0.5e9, phi_swing_min_pct = 90, skew_ps = 20 }

[[spec]]
name = "evaluate_current"
figure = "inv_evaluate_current.phi_ua_per_um"
max = 1.5

[[spec]]
name = "evaluate_current_phib"
figure = "inv_evaluate_current.phib_ua_per_um"
max = 1.5
