import numpy as np
import pytest

from kenola.correction import correct, decisions, flash_bubbles, trace

PLUS, ZERO, MINUS = (1, 0), (0, 0), (0, 1)
FLASH = {0: (0, 0, 0), 1: (0, 0, 1), 2: (0, 1, 1), 3: (1, 1, 1)}


def raw_bits(stages, flash):
    return [bit for stage in stages for bit in stage] + list(FLASH[flash])


# Thresholds are +/-0.125 V in the stages and -0.25, 0, +0.25 V in the flash.
# Each line gives a stage's input, its decision and its residue 2 v - D 0.5.
TRACED = [
    pytest.param(
        # 1: +0.40 D+1 +0.30   2: +0.30 D+1 +0.10   3: +0.10 D0 +0.20   4: +0.20 D+1 -0.10
        # flash -0.10 F=1, code 30 + 16 + 8 + 0 + 2 + 1 = 57
        0.40, (PLUS, PLUS, ZERO, PLUS), 1, 57, id="stage1 plus"),
    pytest.param(
        # 1: +0.05 D0 +0.10   2: +0.10 D0 +0.20   3: +0.20 D+1 -0.10   4: -0.10 D0 -0.20
        # flash -0.20 F=1, code 30 + 4 + 1 = 35
        0.05, (ZERO, ZERO, PLUS, ZERO), 1, 35, id="stage1 zero"),
    pytest.param(
        # 1: -0.40 D-1 -0.30   2: -0.30 D-1 -0.10   3: -0.10 D0 -0.20   4: -0.20 D-1 +0.10
        # flash +0.10 F=2, code 30 - 16 - 8 + 0 - 2 + 2 = 6
        -0.40, (MINUS, MINUS, ZERO, MINUS), 2, 6, id="stage1 minus"),
    pytest.param(
        # 1: +0.12 D0 +0.24   2: +0.24 D+1 -0.02   3: -0.02 D0 -0.04   4: -0.04 D0 -0.08
        # flash -0.08 F=1, code 30 + 8 + 1 = 39
        0.12, (ZERO, PLUS, ZERO, ZERO), 1, 39, id="stage2 plus"),
    pytest.param(
        # 1: +0.26 D+1 +0.02   2: +0.02 D0 +0.04   3: +0.04 D0 +0.08   4: +0.08 D0 +0.16
        # flash +0.16 F=2, code 30 + 16 + 2 = 48
        0.26, (PLUS, ZERO, ZERO, ZERO), 2, 48, id="stage2 zero"),
    pytest.param(
        # 1: +0.17 D+1 -0.16   2: -0.16 D-1 +0.18   3: +0.18 D+1 -0.14   4: -0.14 D-1 +0.22
        # flash +0.22 F=2, code 30 + 16 - 8 + 4 - 2 + 2 = 42
        0.17, (PLUS, MINUS, PLUS, MINUS), 2, 42, id="stage2 minus"),
    pytest.param(
        # 1: +0.45 D+1 +0.40   2: +0.40 D+1 +0.30   3: +0.30 D+1 +0.10   4: +0.10 D0 +0.20
        # flash +0.20 F=2, code 30 + 16 + 8 + 4 + 0 + 2 = 60
        0.45, (PLUS, PLUS, PLUS, ZERO), 2, 60, id="stage3 plus"),
    pytest.param(
        # 1: +0.02 D0 +0.04   2: +0.04 D0 +0.08   3: +0.08 D0 +0.16   4: +0.16 D+1 -0.18
        # flash -0.18 F=1, code 30 + 2 + 1 = 33
        0.02, (ZERO, ZERO, ZERO, PLUS), 1, 33, id="stage3 zero"),
    pytest.param(
        # 1: -0.30 D-1 -0.10   2: -0.10 D0 -0.20   3: -0.20 D-1 +0.10   4: +0.10 D0 +0.20
        # flash +0.20 F=2, code 30 - 16 + 0 - 4 + 0 + 2 = 12
        -0.30, (MINUS, ZERO, MINUS, ZERO), 2, 12, id="stage3 minus"),
    pytest.param(
        # 1: +0.09 D0 +0.18   2: +0.18 D+1 -0.14   3: -0.14 D-1 +0.22   4: +0.22 D+1 -0.06
        # flash -0.06 F=1, code 30 + 8 - 4 + 2 + 1 = 37
        0.09, (ZERO, PLUS, MINUS, PLUS), 1, 37, id="stage4 plus"),
    pytest.param(
        # 1: -0.45 D-1 -0.40   2: -0.40 D-1 -0.30   3: -0.30 D-1 -0.10   4: -0.10 D0 -0.20
        # flash -0.20 F=1, code 30 - 16 - 8 - 4 + 0 + 1 = 3
        -0.45, (MINUS, MINUS, MINUS, ZERO), 1, 3, id="stage4 zero"),
    pytest.param(
        # 1: -0.03 D0 -0.06   2: -0.06 D0 -0.12   3: -0.12 D0 -0.24   4: -0.24 D-1 +0.02
        # flash +0.02 F=2, code 30 - 2 + 2 = 30
        -0.03, (ZERO, ZERO, ZERO, MINUS), 2, 30, id="stage4 minus"),
]


@pytest.mark.parametrize("x, stages, flash, code", TRACED)
def test_traced_input(x, stages, flash, code):
    raw = trace(x)
    assert raw.tolist() == [raw_bits(stages, flash)]
    assert correct(raw).tolist() == [code]
    assert code == int(np.floor(64 * x + 32))


def test_decisions_of_a_traced_input():
    stage_decisions, flash = decisions(trace([0.17, -0.40]))
    assert stage_decisions.tolist() == [[1, -1, 1, -1], [-1, -1, 0, -1]]
    assert flash.tolist() == [2, 2]


def test_ramp_through_every_code():
    x = np.linspace(-0.55, 0.55, 22001)
    codes = correct(trace(x))
    assert np.all(np.diff(codes) >= 0)
    assert set(codes.tolist()) == set(range(64))
    assert np.array_equal(codes, np.clip(np.floor(64 * x + 32), 0, 63))
    assert codes[0] == 0 and codes[-1] == 63


def test_transitions_sit_on_the_lsb_grid():
    edges = np.arange(1, 64)
    below = correct(trace((edges - 32) / 64 - 1e-6))
    above = correct(trace((edges - 32) / 64 + 1e-6))
    assert np.array_equal(below, edges - 1)
    assert np.array_equal(above, edges)


def test_sub_adc_offsets_inside_the_redundancy_are_corrected():
    x = np.linspace(-0.5, 0.5, 6401)[:-1]
    offsets = np.array([0.1, -0.1, -0.1, 0.1, 0.11, 0.09, -0.12, -0.12, 0.0, 0.0, 0.0])
    assert np.array_equal(correct(trace(x, offsets=offsets)), correct(trace(x)))


def test_flash_offset_moves_codes():
    x = np.linspace(-0.5, 0.5, 6401)[:-1]
    offsets = np.zeros(11)
    offsets[9] = 0.05
    assert not np.array_equal(correct(trace(x, offsets=offsets)), correct(trace(x)))


def test_stage_one_gain_error():
    # With the back end ideal, code = floor(32 + 32 g x + (16 - 8 g) D1), so a
    # gain of 1.9 compresses the slope and leaves a 0.8 LSB step at each stage-1
    # threshold.
    x = (np.arange(-2999, 3000) + 0.37) / 6000
    stage_one = np.where(x >= 0.125, 1, np.where(x < -0.125, -1, 0))
    expected = np.clip(np.floor(32 + 32 * 1.9 * x + (16 - 8 * 1.9) * stage_one), 0, 63)
    assert np.array_equal(correct(trace(x, gain=[1.9, 2.0, 2.0, 2.0])), expected)


@pytest.mark.parametrize("flash, ones", [((1, 0, 1), 2), ((0, 1, 0), 1), ((1, 0, 0), 1), ((1, 1, 0), 2)])
def test_flash_bubble_gives_the_count_of_ones(flash, ones):
    # stage 1 at +1 and the rest at 0 give 30 + 16 + F
    good = raw_bits((PLUS, ZERO, ZERO, ZERO), 1)
    bubble = good[:8] + list(flash)
    raw = np.array([good, bubble, good, bubble, bubble])
    assert correct(raw).tolist() == [47, 46 + ones, 47, 46 + ones, 46 + ones]
    assert decisions(raw)[1].tolist() == [1, ones, 1, ones, ones]
    assert flash_bubbles(raw) == 3


def test_thermometer_codes_are_no_bubbles():
    raw = trace(np.linspace(-0.5, 0.5, 641))
    assert flash_bubbles(raw) == 0
    flipped = raw.copy()
    flipped[7, 8:] = (0, 1, 0)
    flipped[300, 8:] = (1, 0, 1)
    assert flash_bubbles(flipped) == 2
    assert flash_bubbles(flipped[::-1]) == 2


@pytest.mark.parametrize("row", [
    raw_bits((PLUS, PLUS, (1, 1), ZERO), 1),
    raw_bits((PLUS, ZERO, ZERO, ZERO), 1)[:4] + [2] + [0] * 3 + [0, 0, 1],
    raw_bits((PLUS, ZERO, ZERO, ZERO), 1)[:4] + [-1] + [0] * 3 + [0, 0, 1],
    [0.5] + [0] * 10,
])
def test_garbled_row_raises(row):
    good = raw_bits((ZERO, ZERO, ZERO, ZERO), 2)
    with pytest.raises(ValueError):
        correct(np.array([good, row, good]))


@pytest.mark.parametrize("raw", [
    np.zeros((4, 10), dtype=int),
    np.zeros(11, dtype=int),
    np.zeros((0, 11), dtype=int),
    np.full((2, 11), np.nan),
    [["a"] * 11],
])
def test_bad_shape_or_type_raises(raw):
    with pytest.raises(ValueError):
        correct(raw)
    with pytest.raises(ValueError):
        flash_bubbles(raw)


def test_bubble_count_rejects_a_garbled_row():
    good = raw_bits((ZERO, ZERO, ZERO, ZERO), 2)
    with pytest.raises(ValueError):
        flash_bubbles(np.array([good, good[:8] + [1, 0, 2]]))
    with pytest.raises(ValueError, match="hi and lo"):
        flash_bubbles(np.array([good, raw_bits((PLUS, (1, 1), ZERO, ZERO), 1)]))


def test_bad_trace_arguments_raise():
    with pytest.raises(ValueError):
        trace([0.1, np.nan])
    with pytest.raises(ValueError):
        trace(0.1, gain=[2.0, 2.0])
    with pytest.raises(ValueError):
        trace(0.1, gain=-2.0)
    with pytest.raises(ValueError):
        trace(0.1, offsets=np.zeros(10))
    with pytest.raises(ValueError):
        trace(0.1, vref=0.0)
