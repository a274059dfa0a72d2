import pytest

from layout import extracted


def test_fingers_become_one_device(cases):
    header, devices, caps = extracted.read_netlist(cases / "extracted_fingers.spice")
    merged, others = extracted.merge_fingers(devices)
    assert len(merged) == 2
    assert [d["name"] for d in others] == ["X4"]
    big = next(d for d in merged if d["params"]["nf"] == 3)
    assert big["params"]["w"] == pytest.approx(60)
    assert big["params"]["l"] == pytest.approx(0.15)
    # the swapped finger's ad goes to the drain of the others
    drain, _, source, _ = big["nets"]
    ad = big["params"]["ad"] if drain == "A" else big["params"]["as"]
    assert ad == pytest.approx(2 + 4 + 2)
    small = next(d for d in merged if d["params"]["nf"] == 1)
    assert small["params"]["w"] == pytest.approx(4)


def test_small_couplings_go_to_ground(cases):
    _, _, caps = extracted.read_netlist(cases / "extracted_fingers.spice")
    reduced = extracted.reduce_caps(caps, "VSS", 0.1e-15)
    assert reduced[("A", "B")] == pytest.approx(3e-15)
    assert ("A", "G") not in reduced
    assert reduced[("A", "VSS")] == pytest.approx(1.5e-15 + 0.05e-15)
    assert reduced[("G", "VSS")] == pytest.approx(0.08e-15)
    assert reduced[("B", "VSS")] == pytest.approx(0.03e-15)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "bad.spice"
    path.write_text(".subckt cell A VSS\nX0 A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=1 as=1 "
                    "pd=1 ps=1\nR1 A VSS 10\n.ends\n")
    with pytest.raises(ValueError):
        extracted.read_netlist(path)


def test_missing_end_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(".subckt cell A VSS\nCw0 A VSS 1e-15\n")
    with pytest.raises(ValueError):
        extracted.read_netlist(path)


def test_kept_nets_keep_their_couplings(cases):
    _, _, caps = extracted.read_netlist(cases / "extracted_fingers.spice")
    reduced = extracted.reduce_caps(caps, "VSS", 0.1e-15, {"G"})
    assert reduced[("A", "G")] == pytest.approx(0.05e-15)
    assert reduced[("B", "G")] == pytest.approx(0.03e-15)
    assert ("G", "VSS") not in reduced


def test_everything_lumped(cases):
    _, _, caps = extracted.read_netlist(cases / "extracted_fingers.spice")
    reduced = extracted.reduce_caps(caps, "VSS", 100e-15)
    assert set(reduced) == {("A", "VSS"), ("B", "VSS"), ("G", "VSS")}
    assert reduced[("A", "VSS")] == pytest.approx(1.5e-15 + 3e-15 + 0.05e-15)


def test_written_netlist(tmp_path, cases):
    out = tmp_path / "out.spice"
    extracted.main([str(cases / "extracted_fingers.spice"), "--out", str(out), "--smallest-ff", "0.1"])
    text = out.read_text()
    assert "nf=3" in text and "w=60" in text
    assert text.splitlines()[1].startswith(".subckt cell A B G VDD VSS")
    assert text.rstrip().endswith(".ends")
