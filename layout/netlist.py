import re
from pathlib import Path

MOS = "mos"
RES = "res"
CAP = "cap"


def model_kind(model):
    if "fet" in model:
        return MOS
    if "res_" in model:
        return RES
    if "cap_mim" in model:
        return CAP
    return None


def read_subckts(paths):
    subckts = {}
    for path in paths:
        name = None
        for raw in Path(path).read_text().splitlines():
            line = raw.split("$")[0].strip()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
                subckts[name] = {"ports": words[2:], "lines": []}
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                subckts[name]["lines"].append(words)
    return subckts


def flatten(subckts, top):
    """Devices of `top` with their nets, child cells expanded; inner nets become 'inst.net'."""
    devices = []

    def walk(cell, prefix, netmap):
        for words in subckts[cell]["lines"]:
            if not words[0].lower().startswith("x"):
                continue
            params = dict(w.split("=", 1) for w in words if "=" in w)
            positional = [w for w in words[1:] if "=" not in w]
            model = positional[-1]
            nets = [netmap.get(n, prefix + n) for n in positional[:-1]]
            name = prefix + words[0]
            if model in subckts:
                child = subckts[model]["ports"]
                walk(model, name + ".", dict(zip(child, nets)))
                continue
            kind = model_kind(model)
            if kind is None:
                raise ValueError(f"{name}: unknown model {model}")
            values = {k: float(v) for k, v in params.items() if re.fullmatch(r"[0-9.eE+-]+", v)}
            devices.append({"name": name, "model": model, "kind": kind, "nets": nets,
                            "w": values.get("w"), "l": values.get("l"),
                            "nf": int(values.get("nf", 1))})

    walk(top, "", {p: p for p in subckts[top]["ports"]})
    return devices
