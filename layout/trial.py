import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import kenola_mdac  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

kenola_mdac.FINGERS.update({"xf": 4})
kenola_mdac.CS_ARRAY["units"] = ["xcsp1", "xcsp2", "xcsp3", "xcsp4", "xcsn1", "xcsn2", "xcsn3", "xcsn4"]
kenola_mdac.RESISTOR_ROW = ["dummy", "xr1", "xr2", "xr3", "dummy"]
ROW_P = ["xp", "xmd", "xc1", "xf", ("xsb", {"dy": 8.0}), "cs", ("xsbn", {"dy": 8.0, "flip_x": True})]
ROW_N = ["xn", "xr4", "resistors"]

if __name__ == "__main__":
    out = ROOT / "build" / "layout" / "kenola_trial.gds"
    out.parent.mkdir(parents=True, exist_ok=True)
    kenola_mdac.build("kenola_trial", [ROOT / "layout" / "trial.spice"], (ROW_N, ROW_P), str(out))
    print(out)
