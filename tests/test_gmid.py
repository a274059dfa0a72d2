import math
from pathlib import Path

import numpy as np
import pytest

from kenola import gmid

LIBRARY = Path("/pdk/sky130A/libs.tech/combined/sky130.lib.spice")


def small_sweep(name):
    device = gmid.Device(name, gmid.DEVICES[name].polarity, (0.5,))
    return gmid.gmid_deck(device, LIBRARY, "tt", 27, f"gmid_{name}_small.dat",
                          vds_points=(0.45, 0.9), vgs_step=0.3)


def test_kit_library(tmp_path, monkeypatch):
    library = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    library.parent.mkdir(parents=True)
    library.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert gmid.kit_library() == library


def test_kit_library_missing(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(gmid.SimulationError, match="PDK_ROOT"):
        gmid.kit_library()
    with pytest.raises(gmid.SimulationError, match="does not exist"):
        gmid.kit_library(tmp_path / "nokit")


def test_build_without_kit_fails_before_running(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(gmid.SimulationError):
        gmid.build(tmp_path / "out")
    assert not (tmp_path / "out").exists()
    assert gmid.main(["build", "--out", str(tmp_path / "out")]) == 1
    assert "PDK_ROOT" in capsys.readouterr().err


def test_bad_corner_raises():
    with pytest.raises(ValueError):
        gmid.check_corner("nokit", 27, 1.8)
    with pytest.raises(ValueError):
        gmid.check_corner("ss", -100, 1.71)


def test_nfet_deck():
    deck, columns = small_sweep("nfet_01v8")
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert f".lib {LIBRARY} tt" in lines
    assert ".temp 27" in lines
    assert "set num_threads=1" in lines
    assert "vd1 d1 0 0.9" in lines
    assert "xm0_1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58" in lines
    assert "dc vg 0 1.8 0.3" in lines
    assert any(line.startswith("wrdata gmid_nfet_01v8_small.dat ") for line in lines)
    assert lines[-1] == ".end"
    assert len(columns) == 2 * len(gmid.DEVICE_VALUES)
    assert columns["@m.xm0_1.msky130_fd_pr__nfet_01v8[gm]"] == (0.5, 0.9, "gm")


def test_pfet_deck_sweeps_negative():
    deck, columns = small_sweep("pfet_01v8_lvt")
    lines = deck.splitlines()
    assert "vd1 d1 0 -0.9" in lines
    assert "dc vg 0 -1.8 -0.3" in lines
    assert "@m.xm0_0.msky130_fd_pr__pfet_01v8_lvt[cgg]" in columns


def test_parse_stored_nfet_sweep(cases):
    _, columns = small_sweep("nfet_01v8")
    names, data = gmid.read_wrdata(cases / "gmid_nfet_01v8_small.dat", expected_rows=7)
    rows = gmid.gmid_rows(names, data, columns)
    assert len(rows) == 14
    row = next(r for r in rows if r["vds_v"] == 0.9 and r["vgs_v"] == 0.9)
    assert row["id_a"] == 9.98983627e-05
    assert row["id_w_ua_um"] == pytest.approx(9.98983627e-05 / 5 * 1e6, rel=1e-9)
    assert row["gm_id_1_v"] == pytest.approx(6.59796940e-04 / 9.98983627e-05, rel=1e-9)
    assert row["gm_gds"] == pytest.approx(6.59796940e-04 / 8.18935285e-06, rel=1e-9)
    assert row["ft_ghz"] == pytest.approx(6.59796940e-04 / (2 * math.pi * 1.40450852e-14) / 1e9, rel=1e-9)
    assert row["cgg_w_ff_um"] == pytest.approx(1.40450852e-14 / 5 * 1e15, rel=1e-9)
    assert row["vdsat_v"] == 2.21793988e-01


def test_parse_stored_pfet_sweep_as_magnitudes(cases):
    _, columns = small_sweep("pfet_01v8_lvt")
    names, data = gmid.read_wrdata(cases / "gmid_pfet_01v8_lvt_small.dat", expected_rows=7)
    rows = gmid.gmid_rows(names, data, columns)
    row = next(r for r in rows if r["vds_v"] == 0.9 and r["vgs_v"] == 0.9)
    assert row["gm_id_1_v"] == pytest.approx(2.88765602e-04 / 6.99075793e-05, rel=1e-9)
    assert row["ft_ghz"] == pytest.approx(2.88765602e-04 / (2 * math.pi * 1.52701133e-14) / 1e9, rel=1e-9)
    assert all(r["vgs_v"] >= 0 and r["id_a"] > 0 for r in rows)


def test_sweep_missing_a_vector_raises(cases):
    _, columns = small_sweep("nfet_01v8")
    names, data = gmid.read_wrdata(cases / "gmid_nfet_01v8_small.dat")
    with pytest.raises(gmid.SimulationError, match="lacks"):
        gmid.gmid_rows(names[:-1], data[:, :-1], columns)


@pytest.mark.parametrize("edit", ["short row", "nan", "text", "header only"])
def test_garbled_sweep_output_raises(cases, tmp_path, edit):
    lines = (cases / "gmid_nfet_01v8_small.dat").read_text().splitlines()
    if edit == "short row":
        lines[3] = " ".join(lines[3].split()[:-1])
    elif edit == "nan":
        lines[3] = lines[3].replace(lines[3].split()[2], "nan")
    elif edit == "text":
        lines[3] = lines[3].replace(lines[3].split()[2], "x1.0")
    else:
        lines = lines[:1]
    path = tmp_path / "garbled.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(gmid.SimulationError):
        gmid.read_wrdata(path)


def test_missing_or_short_sweep_output_raises(cases, tmp_path):
    with pytest.raises(gmid.SimulationError, match="not written"):
        gmid.read_wrdata(tmp_path / "absent.dat")
    with pytest.raises(gmid.SimulationError, match="rows"):
        gmid.read_wrdata(cases / "gmid_nfet_01v8_small.dat", expected_rows=361)


def test_check_log():
    gmid.check_log("Note: No compatibility mode selected!\nNo. of Data Rows : 7\n", "deck")
    for line in ("Error: unknown subckt: xm0_0 d0 g 0 0 nokit", "doAnalyses: TRAN:  Timestep too small"):
        with pytest.raises(gmid.SimulationError):
            gmid.check_log("Circuit: * sweep\n" + line + "\n", "deck")


def test_switch_and_inverter_decks():
    deck, branches = gmid.switch_deck(LIBRARY, "ss", -40, 1.71, "switch.dat")
    lines = deck.splitlines()
    assert ".temp -40" in lines
    assert "xntg btg vdd a 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58" in lines
    assert "xptg btg 0 a a sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58" in lines
    assert "dc va 0.6 1.205 0.01" in lines
    assert branches == {"n": "vn#branch", "p": "vp#branch", "tg": "vtg#branch"}

    deck, nodes = gmid.inverter_deck(LIBRARY, "tt", 27, 1.8, "inverter.dat")
    devices = [line for line in deck.splitlines() if line.startswith("x")]
    assert len(devices) == 4 * len(nodes)
    assert len(nodes) == len(gmid.INVERTER_SIZES) * len(gmid.INVERTER_LOADS)
    assert all("ad=" in line and "ps=" in line for line in devices)
    assert "xp0_1 y0 a0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58" in devices


def ramp_wave(time, start_level, edges):
    """Piecewise-linear wave that moves between 0 and 1.8 V on each (start, duration)."""
    points_t, points_v = [0.0], [start_level]
    level = start_level
    for start, duration in edges:
        points_t += [start, start + duration]
        points_v += [level, 1.8 - level]
        level = 1.8 - level
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def test_inverter_rows_from_known_edges():
    time = np.arange(0, 6001) * 1e-12
    a = ramp_wave(time, 1.8, [(1.000e-9, 50e-12), (3.500e-9, 100e-12)])
    y = ramp_wave(time, 0.0, [(1.050e-9, 100e-12), (3.580e-9, 50e-12)])
    data = np.column_stack([time, a, y])
    rows = gmid.inverter_rows(["time", "v(a0)", "v(y0)"], data, {(1.0, 10.0): ("v(a0)", "v(y0)")}, 1.8)
    row = rows[0]
    assert row["tplh_ps"] == pytest.approx(75.0, abs=0.01)
    assert row["tphl_ps"] == pytest.approx(55.0, abs=0.01)
    assert row["rise_ps"] == pytest.approx(80.0, abs=0.01)
    assert row["fall_ps"] == pytest.approx(40.0, abs=0.01)
    assert row["in_fall_ps"] == pytest.approx(40.0, abs=0.01)
    assert row["in_rise_ps"] == pytest.approx(80.0, abs=0.01)
    assert (row["wn_um"], row["wp_um"], row["load_ff"]) == (1.0, 2.0, 10.0)


def test_inverter_without_an_edge_raises():
    time = np.arange(0, 6001) * 1e-12
    a = ramp_wave(time, 1.8, [(1.0e-9, 50e-12), (3.5e-9, 100e-12)])
    stuck = np.zeros_like(time)
    with pytest.raises(gmid.SimulationError, match="crossing"):
        gmid.inverter_rows(["time", "v(a0)", "v(y0)"], np.column_stack([time, a, stuck]),
                           {(1.0, 10.0): ("v(a0)", "v(y0)")}, 1.8)


def test_switch_rows():
    names = ["v-sweep", "vn#branch", "vp#branch", "vtg#branch"]
    data = np.array([[0.6, -1e-6, -2e-7, -1.2e-6], [0.9, 5e-7, -4e-7, -9e-7]])
    branches = {"n": "vn#branch", "p": "vp#branch", "tg": "vtg#branch"}
    rows = gmid.switch_rows(names, data, branches, 1.8)
    assert rows[0]["rn_ohm_um"] == pytest.approx(5000.0)
    assert rows[0]["rp_ohm_um"] == pytest.approx(25000.0)
    assert rows[1]["rtg_ohm_um"] == pytest.approx(1e-3 / 9e-7 * 5)
    data[1, 2] = 0.0
    with pytest.raises(gmid.SimulationError, match="no current"):
        gmid.switch_rows(names, data, branches, 1.8)


def synthetic_rows():
    rows = []
    for length in (0.5, 2.0):
        for vds in (0.45, 0.9):
            for vgs in np.round(np.arange(0, 1.01, 0.1), 6):
                id_w = 10 * (1 + vgs) * (1 + 0.1 * vds) / length
                gm_id = 20 - 15 * vgs
                cgg_w = 2 * length
                ft = 4 * (1 + vgs) / length**2
                rows.append({
                    "l_um": length, "w_um": 5.0, "vds_v": vds, "vgs_v": vgs,
                    "id_a": id_w * 5e-6, "gm_s": gm_id * id_w * 5e-6, "gds_s": 1e-6,
                    "cgg_f": cgg_w * 5e-15, "vdsat_v": 0.05 + 0.2 * vgs,
                    "id_w_ua_um": id_w, "gm_id_1_v": gm_id, "gm_gds": 40 * length * (1 + vds),
                    "ft_ghz": ft, "cgg_w_ff_um": cgg_w,
                })
    return rows


def table_of(rows):
    return {name: np.array([row[name] for row in rows]) for name in gmid.GMID_COLUMNS}


def test_lookup_on_a_swept_point():
    result = gmid.lookup(table_of(synthetic_rows()), 12.5, 0.5, 0.9)
    assert result["vgs_v"] == pytest.approx(0.5)
    assert result["id_w_ua_um"] == pytest.approx(10 * 1.5 * 1.09 / 0.5)
    assert result["gm_gds"] == pytest.approx(40 * 0.5 * 1.9)
    assert result["vdsat_v"] == pytest.approx(0.15)


def test_lookup_between_swept_points():
    result = gmid.lookup(table_of(synthetic_rows()), 11.75, 1.0, 0.6)
    assert result["vgs_v"] == pytest.approx(0.55)
    assert result["id_w_ua_um"] == pytest.approx(10 * 1.55 * 1.06, rel=1e-9)
    assert result["gm_gds"] == pytest.approx(40 * 1.6, rel=1e-9)
    assert result["ft_ghz"] == pytest.approx(4 * 1.55, rel=1e-9)
    assert result["cgg_w_ff_um"] == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("gm_id, length, vds", [(25.0, 0.5, 0.9), (3.0, 0.5, 0.9), (10.0, 0.3, 0.9),
                                                 (10.0, 4.0, 0.9), (10.0, 0.5, 1.2), (-1.0, 0.5, 0.9)])
def test_lookup_outside_the_table_raises(gm_id, length, vds):
    with pytest.raises(ValueError):
        gmid.lookup(table_of(synthetic_rows()), gm_id, length, vds)


def test_lookup_command(tmp_path, capsys):
    gmid.write_csv(tmp_path / "nfet_01v8_tt_27C.csv", gmid.GMID_COLUMNS, synthetic_rows())
    assert gmid.main(["lookup", "nfet_01v8", "--gmid", "12.5", "--l", "0.5", "--tables", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "ID/W    32.7 uA/um" in out
    assert "VGS     0.5 V" in out
    assert gmid.main(["lookup", "nfet_01v8", "--gmid", "12.5", "--l", "0.5", "--corner", "ss",
                      "--tables", str(tmp_path)]) == 1


def test_garbled_table_raises(tmp_path):
    path = tmp_path / "table.csv"
    path.write_text("l_um,vgs_v\n0.5,0.1\n")
    with pytest.raises(ValueError, match="header"):
        gmid.load_table(path)
    path.write_text(",".join(gmid.GMID_COLUMNS) + "\n" + ",".join(["1"] * 13) + ",x\n")
    with pytest.raises(ValueError):
        gmid.load_table(path)
    with pytest.raises(FileNotFoundError):
        gmid.load_table(tmp_path / "absent.csv")
