import pytest

from ibel import droopcheck

DECK = """* V_C droop
.param vdd=1.2
.param fpc=500000000.0
.param strap_pitch = 76.8         $ um
.param metal3_ohm_sq = 0.103
.param rail_width = 0.62
.param vddp_charge = 4.556f
.param vddp_peak = 20.69u
.param gate_pitch = 12
.param rows = 2
.param section_um = {strap_pitch / 16}
.param pulse_base = {2 * vddp_charge / vddp_peak}
.param metal3_ohm_sq=0.088
.param vddp_charge=7.368e-15
.param vddp_peak=2.499e-05
"""

# Hand figures of DECK at the typical corner's settings
OHM_PER_UM = 0.088 / 0.62
PEAK = 2 / 12 * 24.99e-6 * OHM_PER_UM * 76.8 ** 2 / 8
MONITOR = 6e-6
MEAN = 2 / 12 * 7.368e-15 * 5e8 * OHM_PER_UM * 76.8 ** 2 / 8 + MONITOR * OHM_PER_UM * 76.8 / 4


def log(vddp_peak=PEAK, vssp_peak=PEAK, vddp_mean=MEAN, vssp_mean=MEAN):
    return f"""vc_min_v = 3.72e-01
vddp_drop_v         =  {vddp_peak:e} at=  1.3e-08
vssp_rise_v         =  {vssp_peak:e} at=  1.1e-08
vddp_mean_drop_v    =  {vddp_mean:e} from=  8e-09 to=  2.4e-08
vssp_mean_rise_v    =  {vssp_mean:e} from=  8e-09 to=  2.4e-08
monitor_vddp_mean_a =  {MONITOR:e} from=  8e-09 to=  2.4e-08
monitor_vssp_mean_a =  {MONITOR:e} from=  8e-09 to=  2.4e-08
"""


def run(tmp_path, deck=DECK, text=None):
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / "run.log").write_text(log() if text is None else text)
    parameters, figures = droopcheck.read_run(tmp_path)
    return {name: passed for name, passed, _ in droopcheck.check_run("tt", parameters, figures)}


# PARAMETERS
def test_the_last_definition_of_a_parameter_wins_and_suffixes_scale():
    found = droopcheck.deck_parameters(DECK)
    assert found["metal3_ohm_sq"] == 0.088
    assert found["vddp_charge"] == pytest.approx(7.368e-15)
    assert found["vddp_peak"] == pytest.approx(24.99e-6)
    assert found["strap_pitch"] == 76.8
    assert droopcheck.deck_parameters(".param vddp_peak = 20.69u\n", ("vddp_peak",))["vddp_peak"] == \
        pytest.approx(20.69e-6)


def test_hand_figures_follow_the_formula():
    peak, mean = droopcheck.hand_drops(droopcheck.deck_parameters(DECK), MONITOR)
    assert peak == pytest.approx(0.43585e-3, rel=1e-3)
    assert mean == pytest.approx(0.80603e-4, rel=1e-3)


# COMPARISONS
def test_figures_on_the_formula_pass(tmp_path):
    assert all(run(tmp_path).values())


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_just_past_its_share_fails_in_both_senses(tmp_path, sign):
    inside = run(tmp_path, text=log(vddp_peak=PEAK * (1 + sign * 0.199)))
    past = run(tmp_path, text=log(vddp_peak=PEAK * (1 + sign * 0.201)))
    assert inside["tt/vddp/peak"] and not past["tt/vddp/peak"]


@pytest.mark.parametrize("sign", [1, -1])
def test_mean_just_past_its_share_fails_in_both_senses(tmp_path, sign):
    inside = run(tmp_path, text=log(vssp_mean=MEAN * (1 + sign * 0.049)))
    past = run(tmp_path, text=log(vssp_mean=MEAN * (1 + sign * 0.051)))
    assert inside["tt/vssp/mean"] and not past["tt/vssp/mean"]


def test_each_rail_is_judged_whichever_is_off(tmp_path):
    vddp_off = run(tmp_path, text=log(vddp_peak=2 * PEAK))
    vssp_off = run(tmp_path, text=log(vssp_peak=2 * PEAK))
    assert not vddp_off["tt/vddp/peak"] and vddp_off["tt/vssp/peak"]
    assert not vssp_off["tt/vssp/peak"] and vssp_off["tt/vddp/peak"]


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_factor_of_two_fails_both_figures(tmp_path, factor):
    found = run(tmp_path, text=log(PEAK * factor, PEAK * factor, MEAN * factor, MEAN * factor))
    assert not any(found.values())


# MISSING OR GARBLED INPUT
def test_a_missing_parameter_fails(tmp_path):
    with pytest.raises(droopcheck.CheckError, match="rail_width"):
        run(tmp_path, deck=DECK.replace(".param rail_width = 0.62\n", ""))


def test_a_deck_with_the_old_fixed_pulse_fails(tmp_path):
    old = DECK.replace("vddp_peak", "gate_peak").replace("vddp_charge", "gate_charge")
    with pytest.raises(droopcheck.CheckError, match="vddp_charge"):
        run(tmp_path, deck=old)


def test_a_garbled_parameter_fails(tmp_path):
    with pytest.raises(droopcheck.CheckError, match="gate_pitch"):
        run(tmp_path, deck=DECK.replace("gate_pitch = 12", "gate_pitch = 12x"))


def test_a_missing_figure_fails(tmp_path):
    text = "\n".join(line for line in log().splitlines() if not line.startswith("vssp_rise_v"))
    with pytest.raises(droopcheck.CheckError, match="vssp_rise_v"):
        run(tmp_path, text=text)


def test_a_garbled_figure_fails(tmp_path):
    with pytest.raises(droopcheck.CheckError):
        run(tmp_path, text=log().replace(f"{MEAN:e}", "nan", 1))


def test_a_missing_run_fails(tmp_path):
    with pytest.raises(droopcheck.CheckError, match="run signoff first"):
        droopcheck.read_run(tmp_path / "absent")


def test_the_command_fails_without_runs(tmp_path):
    with pytest.raises(SystemExit) as stop:
        droopcheck.main(["--runs", str(tmp_path)])
    assert stop.value.code == 1
