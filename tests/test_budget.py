import json

import pytest

from kenola import budget, model


def measured():
    params = model.ideal(0.478)
    params.hold_ratio = 0.9
    params.hold_odd = (-0.05, 0.0)
    for stage in params.stages:
        stage.poly = (1e-3, 2.1, 0.0, -0.4)
        stage.divider = 0.95
        stage.gain = 2.1 * 0.95
        stage.tau = 0.8e-9
    return params


def test_budget_rows_are_losses_from_the_base(monkeypatch):
    figures = iter([(37.0, 37.0, 0.0, 0), (36.5, 36.8, 0.2, 0)])
    monkeypatch.setattr(budget, "sources", lambda params: [("base", None), ("worse", None)])
    monkeypatch.setattr(budget, "evaluate", lambda trial: next(figures))
    rows = budget.budget(None)
    assert rows[0][3] == 0.0
    assert rows[1][3] == pytest.approx(0.2)
    assert rows[1][4] == 0.2


def test_odd_part_keeps_linear_gain_at_two():
    stage = budget.odd_part(measured().stages[0], model.Stage())
    assert stage.poly[0] == 0.0
    assert stage.poly[1] * stage.divider == pytest.approx(2.0)
    assert stage.poly[3] != 0.0


def test_linear_part_has_no_odd_terms():
    stage = budget.linear_part(measured().stages[0], model.Stage())
    assert stage.poly == (0.0, 2.1, 0.0) and stage.divider == 0.95


def test_each_source_alone():
    params = measured()
    named = dict(budget.sources(params))
    reference = named["quantization alone"]
    assert reference.hold_ratio == 0.9 and reference.dac == params.dac
    assert all(stage.tau == 0 for stage in named["stage gain error (linear)"].stages)
    assert all(stage.tau == 0.8e-9 for stage in named["incomplete settling"].stages)
    assert named["front-end odd-order hold"].hold_odd == (-0.05, 0.0)
    assert reference.hold_odd == (0.0, 0.0)
    assert named["all sources (the model)"] is params


def test_settling_lowers_long_sndr():
    params = measured()
    named = dict(budget.sources(params))
    _, base_long, _, _ = budget.evaluate(named["quantization alone"])
    slow = budget.with_stages(params, named["quantization alone"],
                              lambda m, i: budget.replace(i, tau=2e-9))
    _, slow_long, _, _ = budget.evaluate(slow)
    assert slow_long < base_long


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        budget.load(str(tmp_path))
    data = model.to_dict(model.ideal())
    del data["carry"]
    (tmp_path / "params.json").write_text(json.dumps(data))
    with pytest.raises(ValueError, match="incomplete or garbled"):
        budget.load(str(tmp_path))
