import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from channel import Floorplan  # noqa: E402
from draw import cs_array, mim, mos, resistor  # noqa: E402
from netlist import CAP, MOS, RES, flatten, read_subckts  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = [ROOT / "cells" / f"{name}.spice"
         for name in ("kenola_mdac", "kenola_amp", "kenola_cmfb", "kenola_stagebias")]

# drawn fingers; each finger keeps the schematic's length and takes w/nf
# M5 and M6 (and their cascodes) keep the schematic's finger width, so the copy ratio is 13/12 of
# identical fingers
FINGERS = {
    "xamp.xm1p": 14, "xamp.xm1cp": 6, "xamp.xm1n": 14, "xamp.xm1cn": 6,
    "xamp.xm8ap": 10, "xamp.xm8cp": 3, "xamp.xm8an": 10, "xamp.xm8cn": 3,
    "xamp.xm2p": 4, "xamp.xm2cp": 4, "xamp.xm2n": 4, "xamp.xm2cn": 4,
    "xamp.xm4p": 2, "xamp.xm4n": 2,
    "xamp.xm5p": 12, "xamp.xm6p": 13, "xamp.xm5n": 12, "xamp.xm6n": 13,
    "xamp.xm5cp": 12, "xamp.xm6cp": 13, "xamp.xm5cn": 12, "xamp.xm6cn": 13,
    "xamp.xm3p": 2, "xamp.xm3n": 2,
    "xcmfb.xmt": 2,
}

# the sampling capacitor array: plate and bottom nets of each column, and its devices
CS_ARRAY = {"plates": ("BP", "BN"), "bottoms": ("AP", "AN"),
            "units": ["xcsp1", "xcsp2", "xcsp3", "xcsp4", "xcsn1", "xcsn2", "xcsn3", "xcsn4"]}

# plate-B switches: their drains are part of the floating follower gate, so they get a bare drain
PLATE_SWITCHES = {"xsbp", "xsbn"}

# R1 and R2 units in one row and one orientation; on each side the two R2 units stand at the
# centroid of the four R1 units
RESISTOR_UNIT = 5.73
RESISTOR_ROW = (
    ["dummy"]
    + ["xamp.xr1pa", "xamp.xr1pb", "xamp.xr2pa", "xamp.xr2pb", "xamp.xr1pc", "xamp.xr1pd"]
    + ["xamp.xr1nd", "xamp.xr1nc", "xamp.xr2nb", "xamp.xr2na", "xamp.xr1nb", "xamp.xr1na"]
    + ["dummy"]
)

# placement, left to right; the p half sits left of the centre and the n half mirrors it
ROW_P = [
    "xsipp", "xsdpp1", "xsdpp2", "xsdpp3",
    "xbias.xmpd", "xbias.xmpdc", "xbias.xmp3", "xbias.xmp3c", "xbias.xmq", "xbias.xm1r",
    "xbias.xm1rc", "xbias.xm2r", "xbias.xcvcmi",
    "xamp.xm8cp", "xamp.xm8bp", "xamp.xm8ap",
    "xamp.xm1p", "xamp.xm1cp", "xamp.xccp", "xamp.xcyp", "xamp.xm4p", "xamp.xm2cp", "xamp.xm2p",
    ("xsbp", {"dy": 8.0}), "cs",
    ("xsbn", {"dy": 8.0, "flip_x": True}),
    ("xamp.xm2n", {"flip_x": True}), ("xamp.xm2cn", {"flip_x": True}), ("xamp.xm4n", {"flip_x": True}),
    "xamp.xcyn", "xamp.xccn",
    ("xamp.xm1cn", {"flip_x": True}), ("xamp.xm1n", {"flip_x": True}),
    ("xamp.xm8an", {"flip_x": True}), ("xamp.xm8bn", {"flip_x": True}), ("xamp.xm8cn", {"flip_x": True}),
    "xcmfb.xmlc", "xcmfb.xmlcc", "xcmfb.xmlt", "xcmfb.xmltc", "xcmfb.xcff",
    "xsipn", "xsdnp1", "xsdnp2", "xsdnp3",
]
ROW_N = [
    "xsinp", "xsdpn1", "xsdpn2", "xsdpn3",
    "xbias.xmncr", "xbias.xmnr", "xbias.xmnqc", "xbias.xmnq", "xbias.xm3cr", "xbias.xm3r",
    "xbias.xrbn", "xbias.xrq", "xbias.xrxa", "xbias.xrxb",
    "xamp.xm4sp", "xamp.xm6cp", "xamp.xm6p", "xamp.xm5p", "xamp.xm3p", "xamp.xm3cp",
    "xamp.xm5cp", "xamp.xrkp",
    "resistors",
    ("xamp.xrkn", {"flip_x": True}), ("xamp.xm5cn", {"flip_x": True}),
    ("xamp.xm3cn", {"flip_x": True}), ("xamp.xm3n", {"flip_x": True}),
    ("xamp.xm5n", {"flip_x": True}), ("xamp.xm6n", {"flip_x": True}),
    ("xamp.xm6cn", {"flip_x": True}), ("xamp.xm4sn", {"flip_x": True}),
    "xcmfb.xmt", "xcmfb.xmsense", "xcmfb.xmref",
    "xsinn", "xsdnn1", "xsdnn2", "xsdnn3",
]

POWER = {"VDD", "VSS"}
CLOCKS = {"PS", "PSB", "PSE", "SELP", "SELPB", "SELZ", "SELZB", "SELN", "SELNB"}
TRACK_WIDTHS = {"VDD": 2.0, "VSS": 2.0}
# nodes of the local loop that carry no dc current take one lane a terminal, to keep their
# wiring capacitance low
ONE_LANE = {"xamp.YP", "xamp.YN", "xamp.XC"}


def lane_count(net, room):
    if net in POWER:
        return max(1, min(4, int(room / 2.0)))
    if net in ONE_LANE:
        return 1
    return 2 if room > 6.0 else 1


def device_block(device):
    name = device["name"]
    nets = device["nets"]
    if device["kind"] == MOS:
        fingers = FINGERS.get(name, 1)
        width = device["w"] / fingers
        if abs(round(width / 0.005) * 0.005 - width) > 1e-9:
            raise ValueError(f"{name}: finger width {width} is off the 5 nm grid")
        kind = "p" if "pfet" in device["model"] else "n"
        lvt = device["model"].endswith("_lvt")
        return mos(name, kind, lvt, width, device["l"], fingers,
                   dict(zip("dgsb", nets)), bare_drain=name in PLATE_SWITCHES)
    if device["kind"] == RES:
        return resistor(name, resistor_width(device["model"]), device["l"], nets[0], nets[1])
    if device["kind"] == CAP:
        return mim(name, device["w"], device["l"], nets[0], nets[1])
    raise ValueError(name)


def resistor_width(model):
    """Width of a fixed-width res_high_po from its model name (..._5p73 is 5.73 um)."""
    return float(model.rsplit("_", 1)[1].replace("p", "."))


def resistor_row(devices, entries, ground):
    units = []
    length = None
    for key in entries:
        if key != "dummy":
            device = devices[key]
            if resistor_width(device["model"]) != RESISTOR_UNIT:
                raise ValueError(f"{key}: {device['model']} is not the row's unit")
            if length not in (None, device["l"]):
                raise ValueError(f"{key}: l={device['l']} differs from the row's")
            length = device["l"]
    for k, key in enumerate(entries):
        if key == "dummy":
            units.append(resistor(f"dummy_r{k}", RESISTOR_UNIT, length, ground, ground))
        else:
            device = devices[key]
            units.append(resistor(key, RESISTOR_UNIT, length, device["nets"][0], device["nets"][1]))
    return units


def expand(row, devices, ground):
    """Blocks of one row in order, with each block's placement options."""
    out = []
    for entry in row:
        key, options = entry if isinstance(entry, tuple) else (entry, {})
        if key == "cs":
            block = cs_array("cs", devices[CS_ARRAY["units"][0]]["w"], CS_ARRAY["plates"],
                             CS_ARRAY["bottoms"], ground)
            out.append((block, options))
        elif key == "resistors":
            for unit in resistor_row(devices, RESISTOR_ROW, ground):
                out.append((unit, {"gap": 1.0}))
        else:
            out.append((device_block(devices[key]), options))
    return out


def check_coverage(devices, rows):
    drawn = set(CS_ARRAY["units"]) | {k for k in RESISTOR_ROW if k != "dummy"}
    for row in rows:
        for entry in row:
            key = entry[0] if isinstance(entry, tuple) else entry
            drawn.add(key)
    missing = sorted(set(devices) - drawn)
    if missing:
        raise ValueError(f"devices with no place: {missing}")
    for unit in CS_ARRAY["units"]:
        device = devices[unit]
        if device["nets"][0] not in CS_ARRAY["plates"] or device["nets"][1] not in CS_ARRAY["bottoms"]:
            raise ValueError(f"{unit}: nets {device['nets']} differ from the array's")


def build(top, cells, rows, out, ground="VSS"):
    subckts = read_subckts(cells)
    ports = subckts[top]["ports"]
    devices = {d["name"]: d for d in flatten(subckts, top)}
    check_coverage(devices, rows)
    nets = sorted({n for d in devices.values() for n in d["nets"]})
    order = [ground] + [n for n in nets if n not in POWER] + ["VDD"]
    plan = Floorplan(top, TRACK_WIDTHS, order, split=(ground, "VDD"), clocks=CLOCKS, shield=ground)

    blocks_p = expand(rows[1], devices, ground)
    blocks_n = expand(rows[0], devices, ground)
    # row N hangs below y = 0, the channel is above it, row P stands on the channel
    plan.assign("N", blocks_n)
    plan.assign("P", blocks_p)
    plan.row("N", blocks_n, 0.0)
    channel_top = plan.track_layout(1.0, [b for b, _ in blocks_n + blocks_p]) + 1.0
    plan.row("P", blocks_p, channel_top)
    plan.merge_wells()
    for net in CS_ARRAY["plates"]:
        if net in plan.plates:
            plan.strap(net)
    plan.route(lane_count)
    plan.label(ports)
    plan.write(out)
    fingers = sum(FINGERS.get(k, 1) for k, d in devices.items() if d["kind"] == MOS)
    return plan, devices, fingers


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "build" / "layout" / "kenola_mdac.gds"))
    args = parser.parse_args()
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    plan, devices, fingers = build("kenola_mdac", CELLS, (ROW_N, ROW_P), args.out)
    mos_count = sum(1 for d in devices.values() if d["kind"] == MOS)
    print(f"kenola_mdac: {mos_count} transistors drawn as {fingers} fingers, written to {args.out}")


if __name__ == "__main__":
    main()
