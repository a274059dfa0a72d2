"""Own extracted netlist of a drawn cell, from Magic's: one device a finger group, and small
couplings lumped to ground."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

MOS_PARAMS = ("ad", "as", "pd", "ps")


def parse_value(text):
    scale = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    if text[-1].lower() in scale:
        return float(text[:-1]) * scale[text[-1].lower()]
    return float(text)


def read_lines(path):
    """Netlist lines with continuations joined."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    return lines


def read_netlist(path):
    """The subcircuit of a flat extracted netlist: header, devices and coupling capacitors."""
    header, devices, caps = None, [], []
    ended = False
    for line in read_lines(path):
        if not line or line.startswith("*"):
            continue
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if header is not None:
                raise ValueError(f"{path}: more than one subcircuit")
            header = line
        elif key == ".ends":
            ended = True
        elif header is None or ended:
            raise ValueError(f"{path}: line outside the subcircuit: {line}")
        elif key.startswith("x"):
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            positional = [w for w in words[1:] if "=" not in w]
            devices.append({"name": words[0], "nets": positional[:-1], "model": positional[-1],
                            "params": params})
        elif key.startswith("c"):
            if len(words) != 4:
                raise ValueError(f"{path}: unread capacitor: {line}")
            caps.append((words[1], words[2], parse_value(words[3])))
        else:
            raise ValueError(f"{path}: unread line: {line}")
    if header is None or not ended:
        raise ValueError(f"{path}: no complete subcircuit")
    return header, devices, caps


def merge_fingers(devices):
    """Parallel MOS fingers of one size as one device with nf; drain and source may swap."""
    groups = {}
    others = []
    for device in devices:
        if "fet" not in device["model"]:
            others.append(device)
            continue
        drain, gate, source, bulk = device["nets"]
        params = {k: float(v) for k, v in device["params"].items()}
        if "nf" in params:
            raise ValueError(f"{device['name']}: already has nf")
        swapped = source < drain
        if swapped:
            drain, source = source, drain
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        key = (device["model"], drain, gate, source, bulk, params["w"], params["l"])
        group = groups.setdefault(key, {"count": 0, **{k: 0.0 for k in MOS_PARAMS}})
        group["count"] += 1
        for k in MOS_PARAMS:
            group[k] += params[k]
    merged = []
    for (model, drain, gate, source, bulk, width, length), group in groups.items():
        merged.append({"nets": [drain, gate, source, bulk], "model": model,
                       "params": {"w": width * group["count"], "l": length, "nf": group["count"],
                                  **{k: group[k] for k in MOS_PARAMS}}})
    return merged, others


def reduce_caps(caps, ground, smallest, keep=()):
    """Couplings under `smallest` (F) between two signal nets become one grounded capacitor a
    net, except those of the nets in `keep`; couplings of one pair add up."""
    pairs = defaultdict(float)
    lumped = defaultdict(float)
    for a, b, value in caps:
        if a == b:
            continue
        if value >= smallest or ground in (a, b) or a in keep or b in keep:
            pairs[tuple(sorted((a, b)))] += value
        else:
            lumped[a] += value
            lumped[b] += value
    for net, value in lumped.items():
        pairs[tuple(sorted((net, ground)))] += value
    return pairs


def write_netlist(path, header, merged, others, caps, note):
    lines = [f"* {note}", header]
    for k, device in enumerate(merged):
        p = device["params"]
        lines.append(f"XM{k} {' '.join(device['nets'])} {device['model']} w={p['w']:.6g} "
                     f"l={p['l']:.6g} nf={p['nf']} ad={p['ad']:.6g} as={p['as']:.6g} "
                     f"pd={p['pd']:.6g} ps={p['ps']:.6g}")
    for device in others:
        params = " ".join(f"{k}={v}" for k, v in device["params"].items())
        lines.append(f"{device['name']} {' '.join(device['nets'])} {device['model']} {params}".rstrip())
    for k, ((a, b), value) in enumerate(sorted(caps.items())):
        lines.append(f"C{k} {a} {b} {value:.6g}")
    lines.append(".ends")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("magic", help="Magic's extracted netlist")
    parser.add_argument("--out", required=True)
    parser.add_argument("--ground", default="VSS")
    parser.add_argument("--smallest-ff", type=float, default=1.0,
                        help="couplings under this are lumped to ground")
    parser.add_argument("--keep", nargs="*", default=[],
                        help="nets whose couplings all stay, such as floating plates")
    args = parser.parse_args(argv)

    header, devices, caps = read_netlist(args.magic)
    merged, others = merge_fingers(devices)
    reduced = reduce_caps(caps, args.ground, args.smallest_ff * 1e-15, set(args.keep))
    total = sum(value for _, _, value in caps)
    kept = sum(reduced.values())
    if kept < 0.5 * total:
        raise ValueError(f"{kept * 1e15:.0f} fF kept of {total * 1e15:.0f} fF")
    fingers = sum(1 for d in devices if "fet" in d["model"])
    note = (f"written by layout/extracted.py from {args.magic}: {fingers} fingers as {len(merged)} "
            f"devices, {len(caps)} capacitors ({total * 1e15:.0f} fF) as {len(reduced)} "
            f"({kept * 1e15:.0f} fF)")
    write_netlist(args.out, header, merged, others, reduced, note)
    print(note)


if __name__ == "__main__":
    sys.exit(main())
