import numpy as np
import pytest

from kenola import correction, logic_sim

BENCH_OUTPUT = """miss: vector 12 d = 011110, expected 31
checks = 40
failures = 3
unknown_outputs = 2
end of kenola_align_tb
"""


def test_parse_bench():
    assert logic_sim.parse_bench(BENCH_OUTPUT) == {"checks": 40, "failures": 3, "unknown_outputs": 2}


@pytest.mark.parametrize("line, replacement", [
    ("failures = 3", "failures = 3x"),
    ("failures = 3", "failures = -3"),
    ("failures = 3", "failures ="),
    ("unknown_outputs = 2", "unknown_outputs = two"),
    ("failures = 3", ""),
    ("unknown_outputs = 2", ""),
    ("checks = 40", ""),
    ("end of kenola_align_tb", ""),
    ("failures = 3", "failures = 3\nfailures = 0"),
])
def test_parse_bench_refuses(line, replacement):
    with pytest.raises(ValueError):
        logic_sim.parse_bench(BENCH_OUTPUT.replace(line, replacement))


def test_parse_bench_refuses_empty():
    with pytest.raises(ValueError):
        logic_sim.parse_bench("")


def test_expected_latency_and_refill():
    stimulus = logic_sim.Stimulus()
    stimulus.add_unknown(2)
    top = [1, 0] * 4 + [1, 1, 1]
    bottom = [0, 1] * 4 + [0, 0, 0]
    stimulus.add(np.array([top, bottom, top, top, bottom, top]))

    # rst_n rises at vector 3: three mid codes, then vector 3's own code three edges later
    assert stimulus.expected() == [30, 30, 30, 30, 30, 63, 0, 63]


def test_expected_refuses_unknown_source():
    stimulus = logic_sim.Stimulus()
    stimulus.add(np.zeros((4, correction.RAW_BITS), dtype=int))
    stimulus.raw[0] = None
    with pytest.raises(ValueError):
        stimulus.expected()


def test_all_decisions_reach_both_ends():
    rows = logic_sim.all_decisions()
    codes = correction.correct(rows)
    assert len(rows) == 3 ** 4 * 8
    assert codes.min() == 0 and codes.max() == 63
    assert correction.flash_bubbles(rows) == 3 ** 4 * 4


def test_window_times_stay_inside_measured_spread():
    times = logic_sim.window_times(np.random.default_rng(1), 500)
    for group, ((rise_early, rise_late), (fall_early, fall_late)) in enumerate(logic_sim.WINDOWS):
        assert times[:, 2 * group].min() >= rise_early and times[:, 2 * group].max() == rise_late
        assert times[:, 2 * group + 1].min() == fall_early and times[:, 2 * group + 1].max() <= fall_late


def test_main_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_sim.main(["logic_sim"]) != 0


def test_bench_runs_clean(tmp_path):
    count, figures = logic_sim.run(tmp_path)
    assert figures == {"checks": count, "failures": 0, "unknown_outputs": 0}
