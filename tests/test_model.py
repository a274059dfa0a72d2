import math
import pathlib
from dataclasses import replace

import numpy as np
import pytest

from kenola import correction, model, model_runs, spectrum

IDEAL_SNDR = 6.02 * 6 + 1.76
LSB = 1 / 64


def with_stage(params, index, **changes):
    stages = list(params.stages)
    stages[index] = replace(stages[index], **changes)
    return replace(params, stages=stages)


def shifted(params, index, shift):
    thresholds = list(params.thresholds)
    thresholds[index] += shift
    return replace(params, thresholds=tuple(thresholds))


def long_sndr(params, amplitude, seed=0):
    record = model.sine(8192, 1601, params, amplitude=amplitude)
    return spectrum.analyze(model.codes(record, params, rng=np.random.default_rng(seed)), 1601)["sndr_db"]


def transition_dnl(params):
    """DNL of the two codes on each side of stage 1's two transitions (codes 23, 24, 39, 40)."""
    result = model.ramp_linearity(params)
    dnl = dict(zip(result["codes"].tolist(), result["dnl"]))
    return [dnl[code] for code in (23, 24, 39, 40)], result


# ideal converter

def test_ideal_parameters_give_an_ideal_converter():
    result = model.ramp_linearity(model.ideal())
    assert np.max(np.abs(result["dnl"])) < 0.01
    assert np.max(np.abs(result["inl"])) < 0.01
    assert result["missing"] == 0


def test_ideal_sndr_of_a_near_full_scale_sine():
    assert long_sndr(model.ideal(), 0.4995) == pytest.approx(IDEAL_SNDR, abs=0.3)
    record = model.codes(model.sine(128, 25, model.ideal(), amplitude=0.4995), model.ideal())
    assert spectrum.analyze(record, 25)["sndr_db"] == pytest.approx(IDEAL_SNDR, abs=0.6)


def test_ideal_model_matches_the_correction_reference():
    x = np.linspace(-0.55, 0.55, 4001)
    assert np.array_equal(model.convert(x, model.ideal()), correction.trace(x))


# stage-1 gain and settling

@pytest.mark.parametrize("error", [0.01, -0.02])
def test_stage1_gain_error_steps_the_dnl_by_16_d(error):
    params = with_stage(model.ideal(), 0, poly=(0.0, 2 * (1 + error), 0.0))
    steps, result = transition_dnl(params)
    # the extra width 16 d falls half in the code below the transition and half in the one above
    assert sum(steps[:2]) == pytest.approx(16 * error, abs=abs(error) * 1.5)
    assert sum(steps[2:]) == pytest.approx(16 * error, abs=abs(error) * 1.5)
    assert abs(model.worst(result["dnl"])) == pytest.approx(8 * abs(error), abs=abs(error))


def test_settling_is_a_gain_loss_of_its_exponential():
    tau = 1e-9
    loss = math.exp(-model.settling_time(model.FS) / tau)
    steps, _ = transition_dnl(with_stage(model.ideal(), 0, tau=tau))
    assert sum(steps[:2]) == pytest.approx(-16 * loss, abs=loss * 1.5)


def test_settling_time_follows_the_clock():
    assert model.settling_time(100e6) == pytest.approx(4.3e-9)
    assert model.settling_time(150e6) == pytest.approx(0.5 / 150e6 - 0.7e-9)


def test_dead_time_delays_the_exponential():
    stage = model.Stage(tau=0.5e-9, delay=1e-9)
    assert stage.settled(4.3e-9) == pytest.approx(1 - math.exp(-6.6))
    assert stage.settled(0.8e-9) == 0.0
    # mdac_settle's reading 4 ns after PA is 3.9 ns after the select
    assert stage.settle_error() == pytest.approx(math.exp(-5.8))


def step_wave(delay, tau, final=-0.4, ringing=0.0):
    """A stage step as the settling deck writes it: PA at 3 ns, select 100 ps later."""
    time = np.linspace(0, 17.1e-9, 17101)
    after = np.clip(time - model_runs.SETTLE_PA - model.SELECT_DELAY - delay, 0, None)
    envelope = np.exp(-after / tau)
    wave = final * (1 - envelope * np.cos(2 * math.pi * ringing * after))
    return time, wave


@pytest.mark.parametrize("delay, tau", [(1.1e-9, 0.48e-9), (0.3e-9, 0.7e-9)])
def test_settling_fit_recovers_dead_time_and_time_constant(delay, tau):
    fitted_delay, fitted_tau = model_runs.settling_fit(*step_wave(delay, tau))
    assert fitted_delay == pytest.approx(delay, rel=1e-3)
    assert fitted_tau == pytest.approx(tau, rel=1e-3)


def test_settling_fit_meets_the_error_at_4ns_exactly():
    time, wave = step_wave(0.9e-9, 0.5e-9, ringing=0.3e9)
    read = np.interp(model_runs.SETTLE_PA + 4e-9, time, wave)
    expected = abs((wave[-1] - read) / wave[-1])
    delay, tau = model_runs.settling_fit(time, wave)
    assert model.Stage(tau=tau, delay=delay).settle_error() == pytest.approx(expected, rel=1e-6)


def test_settling_fit_without_a_larger_early_error_has_no_dead_time():
    # a step that has rung back through zero error at the 150 MS/s instant
    time, wave = step_wave(0.0, 0.4e-9, ringing=1 / (4 * 2.633e-9))
    delay, tau = model_runs.settling_fit(time, wave)
    assert delay == 0.0
    read = np.interp(model_runs.SETTLE_PA + 4e-9, time, wave)
    assert tau == pytest.approx(3.9e-9 / math.log(abs(wave[-1] / (wave[-1] - read))), rel=1e-6)


def test_settling_fit_of_a_dead_stage_fails():
    time = np.linspace(0, 17.1e-9, 1000)
    with pytest.raises(model_runs.SimulationError, match="moved its output"):
        model_runs.settling_fit(time, np.full_like(time, 0.01))


# odd-order hold transfer

def test_hold_fit_recovers_odd_terms_and_ignores_offset():
    levels = np.array(model_runs.LEVELS)
    held = 1e-3 + 0.93 * levels + 0.02 * levels**3 - 0.1 * levels**5
    linear, odd = model_runs.hold_fit(model_runs.LEVELS, held)
    assert linear == pytest.approx(0.93, rel=1e-9)
    assert odd == pytest.approx((0.02, -0.1), rel=1e-6)


def test_full_scale_follows_the_odd_hold_transfer():
    params = replace(model.ideal(), hold_ratio=0.94, hold_odd=(-0.2, 0.0))
    assert params.held(params.full_scale) == pytest.approx(2 * params.dac, rel=1e-9)
    assert params.full_scale > 2 * params.dac / 0.94


def inverse_held(params, levels):
    """Input at which H reaches each level, by bisection on the monotonic hold transfer."""
    low = np.full(len(levels), -1.0)
    high = np.full(len(levels), 1.0)
    for _ in range(60):
        middle = (low + high) / 2
        above = params.held(middle) >= levels
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


def test_cubic_hold_gives_the_s_shaped_inl_of_its_transitions():
    # the ideal converter's transitions sit at H = k/64 (k = -31 to 31); a cubic hold moves them
    # in x, and the end-point INL is their distance from the line through the first and last
    params = replace(model.ideal(), hold_odd=(-0.3, 0.0))
    x = inverse_held(params, np.arange(-31, 32) / 64)
    line = np.linspace(x[0], x[-1], x.size)
    expected = (x - line) / ((x[-1] - x[0]) / (x.size - 1))
    result = model.ramp_linearity(params)
    assert np.max(np.abs(result["inl"])) == pytest.approx(np.max(np.abs(expected)), abs=0.02)
    assert result["inl"] == pytest.approx(expected, abs=0.02)
    # compression stretches the ends, so the S lies above the end-point line below mid-scale
    assert expected[15] > 0.3 and expected[47] < -0.3


def test_front_deck_reads_each_level_in_its_second_symbol():
    fields = model_runs.front_fields()
    measures = fields["level_measures"].splitlines()
    assert len(measures) == 2 * len(model_runs.LEVELS)
    assert measures[0] == "meas tran level0 find hd at=49.60n"
    assert measures[-1] == 'echo "level -0.5 = $&level7"'
    assert measures[-2] == "meas tran level7 find hd at=189.60n"
    assert fields["front_stop"] == "189.70n"
    assert fields["input_p"].startswith("0 1.0500 30.05n 1.0500 30.35n 0.9500")


# comparator thresholds

def test_threshold_error_inside_the_redundancy_leaves_the_codes():
    ideal = model.ideal()
    x = np.linspace(-0.55, 0.55, 20001)
    for index, shift in ((0, 0.05), (1, -0.05), (2, 0.1), (7, -0.1)):
        assert np.array_equal(model.codes(x, shifted(ideal, index, shift)), model.codes(x, ideal))


def test_threshold_error_outside_the_redundancy_gives_the_expected_code():
    # hi1 at 0.275 V: 0.27 V stays in stage 1's middle band, its residue 0.54 V saturates
    # every later stage high, so the code is 30 + 8 + 4 + 2 + 3 = 47 in place of 49
    x = np.array([0.2, 0.27, -0.27, 0.0])
    faulty = shifted(model.ideal(), 0, 0.15)
    assert model.codes(x, model.ideal()).tolist() == [44, 49, 14, 32]
    assert model.codes(x, faulty).tolist() == [44, 47, 14, 32]


def test_flash_threshold_error_moves_its_code_edge():
    ideal = model.ideal()
    result = model.ramp_linearity(shifted(ideal, 9, 0.25 * 0.4))
    assert abs(model.worst(result["dnl"])) == pytest.approx(0.4, abs=0.02)


# noise

def test_noise_lowers_sndr_by_its_formula():
    amplitude, sigma = 0.4, 0.02
    expected = 10 * math.log10((amplitude**2 / 2) / (LSB**2 / 12 + sigma**2))
    params = replace(model.ideal(), sampler_noise=sigma)
    assert long_sndr(params, amplitude, seed=3) == pytest.approx(expected, abs=0.2)


def test_noise_figure_refers_every_stage_to_the_input():
    stage = model.Stage(amp_noise=4e-3, ktc_noise=0.0)
    params = replace(model.ideal(), stages=[stage] + [model.Stage() for _ in range(3)])
    figures = dict(model.parameter_figures(params))
    assert figures["input_noise_lsb"] == pytest.approx(2e-3 / LSB, rel=1e-6)


# worst pick

@pytest.mark.parametrize("values, expected", [([0.3, -0.4, 0.1], -0.4), ([-0.3, 0.4, -0.1], 0.4),
                                              ([0.2, -0.1], 0.2), ([-0.2, 0.1], -0.2)])
def test_worst_picks_the_largest_magnitude(values, expected):
    assert model.worst(values) == expected


def test_missing_code_counts_as_dnl_of_minus_one():
    # hi2 far high leaves stage 2's upper band unused, so codes go missing
    result = model.ramp_linearity(shifted(model.ideal(), 2, 0.2))
    assert result["missing"] > 0
    dnl = dict(zip(result["codes"].tolist(), result["dnl"]))
    assert [dnl[code] for code in result["missing_codes"]] == [-1.0] * result["missing"]
    assert abs(model.worst(result["dnl"])) >= 1.0


# simulation output

GOOD_LOG = "input_v = 0.3\nhold_after_zero_v = 0.27\nnoise_gain = 2.1\n"


def test_echoed_reads_named_values():
    values = model_runs.echoed(GOOD_LOG)
    assert values["hold_after_zero_v"] == 0.27
    assert model_runs.need(values, "noise_gain", "log") == 2.1


def test_missing_line_fails():
    with pytest.raises(model_runs.SimulationError, match="no line for hold_after_refp_v"):
        model_runs.need(model_runs.echoed(GOOD_LOG), "hold_after_refp_v", "model_front")


def test_garbled_value_fails():
    with pytest.raises(model_runs.SimulationError, match="garbled"):
        model_runs.echoed("noise_gain = 2.1x\n")


def test_nan_value_fails():
    with pytest.raises(model_runs.SimulationError, match="nan"):
        model_runs.need(model_runs.echoed("noise_gain = nan\n"), "noise_gain", "log")


def test_table_without_a_column_fails(tmp_path):
    path = tmp_path / "model_dc.txt"
    path.write_text(" v-sweep v(o1p)\n-0.3 0.6\n0.3 1.2\n")
    with pytest.raises(model_runs.SimulationError, match="no column v\\(o1n\\)"):
        model_runs.read_table(path, ["v-sweep", "v(o1p)", "v(o1n)"])


def test_absent_table_fails(tmp_path):
    with pytest.raises(model_runs.SimulationError, match="was not written"):
        model_runs.read_table(tmp_path / "model_step.txt", ["time"])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "model_dc.txt"
    path.write_text(" v-sweep v(o1p)\n-0.3 0.6\n0.3 abc\n")
    with pytest.raises(model_runs.SimulationError, match="unreadable"):
        model_runs.read_table(path, ["v-sweep", "v(o1p)"])


def test_spice_numbers():
    assert model_runs.spice_number("15f") == pytest.approx(15e-15)
    assert model_runs.spice_number("1.2meg") == pytest.approx(1.2e6)
    assert model_runs.spice_number("1.28307e-14") == pytest.approx(1.28307e-14)
    with pytest.raises(ValueError):
        model_runs.spice_number("{cs}")


# plate-B divider

STAGE = """
.subckt kenola_mdac inp inn outp outn vss
xcp bp ap sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcn bn an sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
c1 bp vss 8f
c2 bn vss 8f
c3 bp xp 10f
c4 bn xn 10f
c5 bp bn 1f
.ends
"""


def divider_inputs(follow):
    vd = np.linspace(-0.3, 0.3, 31)
    dc = {"v-sweep": vd, "v(xs1.xp)": 1.0 + follow * vd / 2, "v(xs1.xn)": 1.0 - follow * vd / 2}
    op = {"xs1.xcp capacitance": 200e-15, "xs1.xcn capacitance": 200e-15}
    return dc, op


@pytest.mark.parametrize("follow", [0.0, 0.9])
def test_divider_counts_quiet_moving_and_opposite_nets(follow):
    loads = model_runs.plate_loads(STAGE)
    assert loads.moving_nets == ["xn", "xp"]
    dc, op = divider_inputs(follow)
    sides = model_runs.divider(loads, 1, op, dc)
    parasitic = 8 + 10 * (1 - follow) + 2 * 1
    assert sides == pytest.approx([200 / (200 + parasitic)] * 2, rel=1e-9)


def test_netlist_without_sampling_capacitors_fails():
    with pytest.raises(ValueError, match="no sampling capacitor"):
        model_runs.plate_loads(STAGE.replace("xcn bn an", "xcn bn vss"))


def test_saved_parameters_read_back(tmp_path):
    params = model.ideal()
    params.stages[0].gain = 1.97
    result = model.ramp_linearity(params)
    model.save(str(tmp_path), params, result)
    import json
    back = model.from_dict(json.loads((tmp_path / "params.json").read_text()))
    assert back == params
    dnl = np.loadtxt(tmp_path / "dnl.txt")
    assert dnl.shape == (62, 2) and dnl[0, 0] == 1


def test_garbled_saved_parameters_fail():
    data = model.to_dict(model.ideal())
    del data["hold_ratio"]
    data["stages"][0]["unknown"] = 1.0
    with pytest.raises(ValueError, match="incomplete or garbled"):
        model.from_dict(data)


# reference span

def test_reference_ratio_is_the_decks_own(tmp_path):
    assert model.KREF == model.reference_ratio()
    assert model.KREF == pytest.approx(0.942)


def test_reference_ratio_reads_the_param_line(tmp_path):
    path = tmp_path / "reference.inc"
    path.write_text("* span\n.PARAM kref = 0.899\n")
    assert model.reference_ratio(str(path)) == pytest.approx(0.899)


@pytest.mark.parametrize("text", [
    "* no parameter\n",
    ".param kref = 0.9\n.param kref = 0.95\n",
    ".param kref = {0.9}\n",
    ".param kref = 1.2\n",
])
def test_reference_ratio_without_one_plain_value_fails(tmp_path, text):
    path = tmp_path / "reference.inc"
    path.write_text(text)
    with pytest.raises(ValueError):
        model.reference_ratio(str(path))


@pytest.mark.parametrize("deck", [
    "benches/adc_fft.sp", "benches/symbol_step.sp", "benches/model_front.sp",
    "benches/model_thresholds.sp", "benches/model_draw.sp",
])
def test_converter_decks_take_the_span_from_one_file(deck):
    root = pathlib.Path(model.REFERENCE_FILE).parent.parent
    text = (root / deck).read_text()
    assert "reference.inc" in text
    assert ".param kref" not in text.lower()
    assert "0.955" not in text
