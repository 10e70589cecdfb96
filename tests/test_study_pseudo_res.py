# ==============================================================================
# test_study_pseudo_res.py    pseudo-resistor study parsing, picks and cross-checks
# ==============================================================================

import math

import pytest

from conftest import CASES, FALLBACK_NOTES, load_script
from kotori_cells import pdk, sim
from kotori_cells.blocks.capsense_amp import sizing
from kotori_cells.primitives import PseudoResistor


study = load_script("study_pseudo_res")

CELL = (0.15, 10.0)

# Figure lines of the bias deck at ff_hot for w 0.15 um, l 10 um
BIAS = """
r_ohm = 1.458616065950e+09
r_ohm = 1.258839670216e+09
r_ohm = 2.743060598420e+07
i_total = 9.250289423335e-11
i_junction = 2.132582280127e-11
i_gate = 6.788446406881e-14
i_drain = 7.111076897603e-11
i_total = -2.00748395685e-09
i_junction = -3.02652816613e-12
i_gate = -2.39547318954e-13
i_drain = 2.004299227632e-09
i_total = 9.409184542619e-11
i_junction = 2.200731691764e-11
i_gate = 6.835931044600e-14
i_drain = 7.201761492705e-11
i_total = -1.93457116993e-09
i_junction = -2.99957941584e-12
i_gate = -2.32876516802e-13
i_drain = 1.931417046546e-09
c_b = 3.326332969437e-15
"""

# Figure lines of the noise deck at tt for w 0.15 um, l 10 um
NOISE = """
inoise_spectrum = 7.542321398540e-11
onoise_spectrum = 7.484663525838e-11
noise_induced = 1.327020209386e-11
"""

CHARGE = """
q_step = 3.081375428393e-17
"""


def without(output, line):
    assert line in output
    return output.replace(line + "\n", "", 1)


def noise_result(noise, reference, share):
    return {"cell": CELL, "corner": "tt", "noise": noise, "noise_fnto": reference, "induced_share": share}


# ------------------------------------------------------------------------------
# Bias output
# ------------------------------------------------------------------------------

def test_bias_figures():
    result = study.parse_bias(BIAS, CELL, "ff_hot")
    assert result["r_zero"] == 1.458616065950e9
    assert result["r_forward"] == 1.258839670216e9
    assert result["r_reverse"] == 2.743060598420e7
    assert result["r_lower"] == result["r_reverse"]
    assert result["c_b"] == 3.326332969437e-15

    # junction with B above A: 2 mV over 6.8149e-13 A
    assert result["split"][+1]["junction"] == pytest.approx(2e-3 / 6.8149411637e-13, rel=1e-9)
    assert result["current"][+1]["junction"] == pytest.approx(21.666e-12, rel=1e-4)


@pytest.mark.parametrize("line, message", [
    ("c_b = 3.326332969437e-15", "figures not printed: c_b"),
    ("r_ohm = 2.743060598420e+07", "r_ohm printed 2 times, expected 3"),
    ("i_gate = 6.835931044600e-14", "i_gate printed 3 times, expected 4"),
])
def test_bias_missing_figure_is_refused(line, message):
    with pytest.raises(sim.SimulationError, match=message):
        study.parse_bias(without(BIAS, line), CELL, "ff_hot")


def test_bias_extra_figure_is_refused():
    with pytest.raises(sim.SimulationError, match="c_b printed 2 times, expected 1"):
        study.parse_bias(BIAS + "c_b = 3.3e-15\n", CELL, "ff_hot")


@pytest.mark.parametrize("garbled", ["r_ohm = 1.4586e+0x9", "r_ohm = nan", "r_ohm = inf"])
def test_bias_garbled_figure_is_refused(garbled):
    output = BIAS.replace("r_ohm = 1.458616065950e+09", garbled)
    with pytest.raises(sim.SimulationError, match="unparsed figure line|not finite"):
        study.parse_bias(output, CELL, "ff_hot")


def test_empty_output_is_refused():
    with pytest.raises(sim.SimulationError, match="figures not printed"):
        study.parse_bias("", CELL, "ff_hot")


@pytest.mark.parametrize("note", FALLBACK_NOTES)
def test_op_fallback_is_refused(note):
    with pytest.raises(sim.SimulationError, match="fell back"):
        study.parse_bias(note + "\n" + BIAS, CELL, "ff_hot")


def test_swapped_junction_sign_is_refused():
    output = BIAS.replace("i_junction = 2.132582280127e-11", "i_junction = -2.132582280127e-11")
    with pytest.raises(sim.SimulationError, match="channel .* against ids"):
        study.parse_bias(output, CELL, "ff_hot")


# ------------------------------------------------------------------------------
# Noise and charge output
# ------------------------------------------------------------------------------

def test_noise_figures():
    result = study.parse_noise(NOISE, CELL, "tt")
    assert result["noise"] == pytest.approx(math.sqrt(2) * 7.542321398540e-11, rel=1e-12)
    assert result["induced_share"] == pytest.approx((1.327020209386 / 7.484663525838) ** 2, rel=1e-12)


@pytest.mark.parametrize("output, message", [
    (NOISE.replace("noise_induced = 1.327020209386e-11\n", ""), "figures not printed: noise_induced"),
    (NOISE.replace("7.484663525838e-11", "7.48e-1l"), "unparsed figure line"),
    (NOISE.replace("7.484663525838e-11", "0.0"), "not positive"),
    (NOISE + NOISE, "printed 2 times"),
])
def test_noise_bad_output_is_refused(output, message):
    with pytest.raises(sim.SimulationError, match=message):
        study.parse_noise(output, CELL, "tt")


def test_charge_figure():
    assert study.parse_charge(CHARGE, CELL, "tt")["c_charge"] == pytest.approx(3.081375e-15, rel=1e-6)


@pytest.mark.parametrize("output, message", [
    ("", "figures not printed: q_step"),
    ("q_step = 3.08e-1?\n", "unparsed figure line"),
    (CHARGE + CHARGE, "printed 2 times"),
])
def test_charge_bad_output_is_refused(output, message):
    with pytest.raises(sim.SimulationError, match=message):
        study.parse_charge(output, CELL, "tt")


# ------------------------------------------------------------------------------
# Noise formula
# ------------------------------------------------------------------------------

def test_formula_against_worked_case():
    # R0 = 1 GOhm at tt (300.15 K) with FNTO = 1.85:
    #   4kT/R0 = 4 * 1.380649e-23 * 300.15 / 1e9 = 1.6576e-29 A2/Hz
    #   times FNTO 1.85 = 3.0666e-29 A2/Hz, so 5.5377e-15 A/rtHz
    #   2 pi f C = 2 pi * 1e6 * 400e-15 = 2.5133e-6 S
    #   one node 5.5377e-15 / 2.5133e-6 = 2.2034e-9 V/rtHz
    #   two nodes 2.2034e-9 * sqrt(2) = 3.1160e-9 V/rtHz
    assert study.formula_noise(1e9, "tt", 1.85) == pytest.approx(3.1160e-9, rel=1e-4)


def test_nyquist_formula_against_worked_case():
    # Same case with FNTO = 1: 3.1160e-9 / sqrt(1.85) = 2.2910e-9 V/rtHz
    assert study.formula_noise(1e9, "tt") == pytest.approx(2.2910e-9, rel=1e-4)


def test_formula_follows_temperature():
    # ff_hot is at 398.15 K against 300.15 K at tt
    ratio = study.formula_noise(1e9, "ff_hot") / study.formula_noise(1e9, "tt")
    assert ratio == pytest.approx(math.sqrt(398.15 / 300.15), rel=1e-9)


# ------------------------------------------------------------------------------
# Unresolved figures
# ------------------------------------------------------------------------------

def test_slope_resistance():
    assert study.slope_resistance(1e-12, 2e-12) == pytest.approx(2e9, rel=1e-12)


def test_equal_currents_are_unresolved():
    figure = study.slope_resistance(3e-12, 3e-12)
    assert isinstance(figure, study.Unresolved)
    assert study.gohm(figure) == "unresolved"
    with pytest.raises(TypeError):
        float(figure)
    with pytest.raises(TypeError):
        f"{figure:.3g}"


@pytest.mark.parametrize("order", ["value", "reference"])
def test_agreement_on_unresolved_fails(order):
    figure = study.Unresolved("equal currents")
    pair = (figure, 1.0) if order == "value" else (1.0, figure)
    with pytest.raises(study.StudyError, match="cannot compare"):
        study.agreement(*pair)


def test_pick_from_unresolved_fails():
    with pytest.raises(study.StudyError, match="cannot pick"):
        study.lowest({"a": 1.0, "b": study.Unresolved("equal currents")})


# ------------------------------------------------------------------------------
# Worst picks
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("figures", [{"a": 1.0, "b": 2.0}, {"b": 2.0, "a": 1.0}])
def test_lowest_in_both_orders(figures):
    assert study.lowest(figures) == (1.0, ["a"])


def test_lowest_names_every_tie():
    assert study.lowest({"a": 1.0, "b": 1.0, "c": 2.0}) == (1.0, ["a", "b"])


@pytest.mark.parametrize("figures", [{}, {"a": math.nan}, {"a": math.inf}])
def test_lowest_refuses_empty_or_not_finite(figures):
    with pytest.raises(study.StudyError):
        study.lowest(figures)


def row(corner, forward, reverse):
    return {"corner": corner, "r_forward": forward, "r_reverse": reverse}


@pytest.mark.parametrize("rows", [
    [row("tt", 900e9, 1.6e9), row("ff_hot", 1.3e9, 0.027e9)],
    [row("ff_hot", 1.3e9, 0.027e9), row("tt", 900e9, 1.6e9)],
])
def test_stretch_worst_corner_in_both_orders(rows):
    assert study.stretch_worst(rows) == (0.027e9, [("ff_hot", -1)])


@pytest.mark.parametrize("forward, reverse, sign", [(1.0e9, 2.0e9, +1), (2.0e9, 1.0e9, -1)])
def test_stretch_worst_polarity_in_both_orders(forward, reverse, sign):
    assert study.stretch_worst([row("ss_hot", forward, reverse)]) == (1.0e9, [("ss_hot", sign)])


def test_stretch_worst_names_every_tie():
    rows = [row("ss_hot", 3.0e9, 3.0e9), row("ff_hot", 3.0e9, 5.0e9)]
    assert study.stretch_worst(rows) == (3.0e9, [("ss_hot", +1), ("ss_hot", -1), ("ff_hot", +1)])


def test_lower_polarity_in_bias_result():
    swapped = BIAS.replace("r_ohm = 1.258839670216e+09", "r_ohm = 1.0e+07")
    assert study.parse_bias(swapped, CELL, "ff_hot")["r_lower"] == 1.0e7


# ------------------------------------------------------------------------------
# Agreement window
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("value, within", [
    (1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False),
])
def test_agreement_window(value, within):
    ratio, agrees = study.agreement(value, 1.0)
    assert ratio == pytest.approx(value)
    assert agrees is within


@pytest.mark.parametrize("value, reference", [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (math.inf, 1.0)])
def test_agreement_refuses_zero_negative_or_infinite(value, reference):
    with pytest.raises(study.StudyError):
        study.agreement(value, reference)


@pytest.mark.parametrize("share, compared", [(0.0999, True), (0.1001, False)])
def test_noise_compared_below_induced_limit(share, compared):
    check = study.noise_check(noise_result(1.0e-10, 1.0e-10, share))
    assert (check is not None) is compared


def test_noise_factor_of_two_in_power_fails():
    assert study.noise_check(noise_result(math.sqrt(2) * 1e-10, 1e-10, 0.03))[1] is False
    assert study.noise_check(noise_result(1e-10, math.sqrt(2) * 1e-10, 0.03))[1] is False


def test_failures_lists_only_compared_misses():
    results = [noise_result(1.2e-10, 1.0e-10, 0.03), noise_result(1.05e-10, 1.0e-10, 0.03),
               noise_result(1.6e-10, 1.0e-10, 0.35)]
    found = study.failures(results)
    assert len(found) == 1
    assert found[0].startswith("0.15 x 10 tt: .noise / FNTO formula = 1.200")


def charge_result(resistance, capacitance=3.0e-15):
    return {"cell": CELL, "corner": "tt", "r_zero": resistance, "c_b": capacitance, "c_charge": capacitance}


def test_resistive_charge_limit():
    # resistance at which the leakage over the run is exactly 1 percent of the step charge
    limit = (study.CHARGE_STEP / 2 * study.CHARGE_STOP
             / (study.RESISTIVE_LIMIT * 3.0e-15 * study.CHARGE_STEP))
    assert study.capacitance_check(charge_result(limit * 1.001)) == (1.0, True)
    with pytest.raises(study.StudyError, match="resistive charge"):
        study.capacitance_check(charge_result(limit * 0.999))


@pytest.mark.parametrize("capacitance", [0.0, -3.0e-15])
def test_step_charge_of_wrong_sense_is_refused(capacitance):
    with pytest.raises(study.StudyError, match="step charge"):
        study.capacitance_check(charge_result(1e12, capacitance))


# ------------------------------------------------------------------------------
# FNTO from the model file
# ------------------------------------------------------------------------------

def test_fnto_of_lv_pmos_card():
    assert study.thermal_noise_factor(CASES / "fnto_parm.lib") == 1.85


def test_fnto_of_lv_nmos_card():
    assert study.model_parameter(CASES / "fnto_parm.lib", "sg13g2_lv_nmos_psp", "fnto") == 1.0


def test_fnto_of_kit():
    assert study.thermal_noise_factor() == 1.85
    path = pdk.ngspice_models() / study.MODEL_FILE
    assert study.model_parameter(path, "sg13g2_lv_nmos_psp", "fnto") == 1.0


@pytest.mark.parametrize("name, message", [
    ("fnto_garbled.lib", "fnto of sg13g2_lv_pmos_psp is not a number: '1.8.5'"),
    ("fnto_expression.lib", "fnto of sg13g2_lv_pmos_psp is not a number"),
    ("fnto_missing.lib", "sets fnto 0 times"),
    ("fnto_twice.lib", "sets fnto 2 times"),
    ("fnto_no_card.lib", "0 .model cards named sg13g2_lv_pmos_psp"),
    ("fnto_two_cards.lib", "2 .model cards named sg13g2_lv_pmos_psp"),
    ("fnto_zero.lib", "expected a positive number"),
])
def test_bad_model_file_is_refused(name, message):
    with pytest.raises(pdk.PdkError, match=message):
        study.thermal_noise_factor(CASES / name)


def test_missing_model_file_is_refused(tmp_path):
    with pytest.raises(pdk.PdkError, match="cannot read"):
        study.thermal_noise_factor(tmp_path / "sg13g2_moslv_parm.lib")


# ------------------------------------------------------------------------------
# Cross-checks at tt for the chosen size
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def chosen():
    netlist = PseudoResistor(**sizing.SENSE_PSEUDO_RES).netlist()
    result = {"cell": study.CHOSEN, "corner": "tt"}
    for measure in (study.measure_bias, study.measure_noise, study.measure_charge):
        result.update(measure(netlist, study.CHOSEN, "tt"))
    result["noise_fnto"] = study.formula_noise(result["r_zero"], "tt", study.thermal_noise_factor())
    result["noise_nyquist"] = study.formula_noise(result["r_zero"], "tt")
    return result


def test_chosen_size_is_in_sweep():
    assert study.CHOSEN == (sizing.SENSE_PSEUDO_RES["w"], sizing.SENSE_PSEUDO_RES["l"])
    assert study.CHOSEN in study.SIZES


# The chosen 0.3 x 20 um cell carries about 42 percent of its noise power at
# 1 MHz as induced gate noise, so section 2.3 leaves its .noise figure
# without a second source.
INDUCED_MISS = "induced gate noise of the chosen cell is over the comparison limit"


@pytest.mark.xfail(strict=True, reason=INDUCED_MISS)
def test_noise_agrees_with_fnto_formula(chosen):
    assert chosen["induced_share"] < study.INDUCED_LIMIT
    ratio, agrees = study.noise_check(chosen)
    assert agrees, ratio


@pytest.mark.xfail(strict=True, reason=INDUCED_MISS)
def test_noise_differs_from_plain_nyquist(chosen):
    # .noise carries the FNTO factor, so the plain Nyquist figure lies outside the window
    ratio, agrees = study.agreement(chosen["noise"], chosen["noise_nyquist"])
    assert not agrees
    assert ratio == pytest.approx(math.sqrt(1.85), rel=study.AGREEMENT)


def test_capacitance_agrees_with_charge_step(chosen):
    ratio, agrees = study.capacitance_check(chosen)
    assert agrees, ratio
    assert 10.5e-15 < chosen["c_charge"] < 15.5e-15


def test_capacitance_factor_of_two_fails(chosen):
    assert not study.agreement(chosen["c_b"], 2 * chosen["c_charge"])[1]
    assert not study.agreement(2 * chosen["c_b"], chosen["c_charge"])[1]
