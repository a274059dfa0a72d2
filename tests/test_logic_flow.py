import pytest

from kenola import logic_flow

TABLE = """corner {corner} {check}
Group                                    Slack
----------------------------------------------
{lines}
"""


def report(values):
    """Slack tables in the flow's layout; values maps (corner, check) to group slacks."""
    blocks = []
    for (corner, check), slacks in values.items():
        lines = "\n".join(f"{name:<40}{slack:.4f}" for name, slack in slacks)
        blocks.append(TABLE.format(corner=corner, check=check, lines=lines))
    return "\n".join(blocks)


CLEAN = {
    ("slow", "max"): [("clk", 1.4493)],
    ("slow", "min"): [("clk", 0.3133)],
    ("fast", "max"): [("clk", 3.7017)],
    ("fast", "min"): [("clk", 0.0985)],
}


def test_corner_slack_known_answer():
    slacks = logic_flow.parse_corner_slack(report(CLEAN))
    assert slacks[("slow", "max")] == 1.4493 and slacks[("fast", "min")] == 0.0985
    assert logic_flow.worst_by_corner(slacks) == {"slow": 0.3133, "fast": 0.0985}


@pytest.mark.parametrize("setup, hold, worst", [(-0.2, 0.5, -0.2), (0.5, -0.2, -0.2)])
def test_worst_of_setup_and_hold_in_both_orders(setup, hold, worst):
    values = dict(CLEAN)
    values[("slow", "max")] = [("clk", setup)]
    values[("slow", "min")] = [("clk", hold)]
    assert logic_flow.worst_by_corner(logic_flow.parse_corner_slack(report(values)))["slow"] == worst


@pytest.mark.parametrize("first, second", [(0.7, -0.3), (-0.3, 0.7)])
def test_worst_group_in_both_orders(first, second):
    values = dict(CLEAN)
    values[("fast", "min")] = [("clk", first), ("clk_other", second)]
    assert logic_flow.parse_corner_slack(report(values))[("fast", "min")] == -0.3


def test_corner_slack_refuses_missing_corner():
    values = dict(CLEAN)
    del values[("fast", "min")]
    with pytest.raises(ValueError):
        logic_flow.parse_corner_slack(report(values))


@pytest.mark.parametrize("garbled", ["clk    1.44x", "clk", "No paths found.", "corner slow"])
def test_corner_slack_refuses_garbled(garbled):
    text = report(CLEAN).replace("clk                                     1.4493", garbled)
    with pytest.raises(ValueError):
        logic_flow.parse_corner_slack(text)


def test_corner_slack_refuses_empty():
    with pytest.raises(ValueError):
        logic_flow.parse_corner_slack("")


METRICS = {
    "detailedroute__route__drc_errors": 0,
    "detailedroute__antenna__violating__nets": 0,
    "detailedroute__antenna__violating__pins": 0,
}
DRC = """violation type: Short
    srcs: net1 net2
    bbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1
violation type: Metal Spacing
    srcs: net3
    bbox = ( 5, 6 ) - ( 7, 8 ) on Layer met2
"""


def test_route_violations_clean():
    assert logic_flow.route_violations(METRICS, "") == 0


def test_route_violations_count():
    metrics = dict(METRICS, **{"detailedroute__route__drc_errors": 2,
                               "detailedroute__antenna__violating__nets": 1,
                               "detailedroute__antenna__violating__pins": 1})
    assert logic_flow.route_violations(metrics, DRC) == 3


@pytest.mark.parametrize("metrics, drc", [
    ({key: value for key, value in METRICS.items() if "drc" not in key}, ""),
    (dict(METRICS, **{"detailedroute__route__drc_errors": "0"}), ""),
    (dict(METRICS, **{"detailedroute__route__drc_errors": -1}), ""),
    (METRICS, DRC),
])
def test_route_violations_refuses(metrics, drc):
    with pytest.raises(ValueError):
        logic_flow.route_violations(metrics, drc)


def test_main_needs_a_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert logic_flow.main(["logic_flow"]) != 0
