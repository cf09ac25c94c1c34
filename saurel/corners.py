import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "saurel.limits.toml"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def corners():
    table = tomllib.loads(LIMITS.read_text())
    return {entry["name"]: Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                  entry.get("res", "typ"), entry.get("cap", "typ"))
            for entry in table["corner"]}


def corner(name):
    known = corners()
    if name not in known:
        raise SystemExit(f"no corner {name}; the corners are {', '.join(known)}")
    return known[name]


def _section(path, name):
    match = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", path.read_text(), re.S | re.M)
    if not match:
        raise SystemExit(f"{path} has no section {name}")
    for line in match[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def model_lines(point, mismatch=False):
    # the kit pairs its resistor and capacitor corners with typical devices only, so swap them in by name
    text = "\n".join(_section(LIBRARY, point.process + ("_mm" if mismatch else "")))
    if point.res != "typ":
        text = text.replace("res_nom", f"res_{point.res}").replace("cap_nom", f"cap_{point.cap}")
        text = text.replace("res_typical__cap_typical", f"res_{point.res}__cap_{point.cap}")
    return text.split("\n")


def header(point, seed=None, vdd=None, temp=None):
    """Models, seed, temperature and supply of one corner, for decks run outside signoff."""
    models = Path(ROOT / "build" / "models" / f"{point.name}{'_mm' if seed else ''}.spice")
    lines = [f".include {models}" if models.exists() else "\n".join(model_lines(point, bool(seed)))]
    lines += [f".option seed={seed or 1}", f".temp {point.temp if temp is None else temp}",
              f".param vdd={point.vdd if vdd is None else vdd}"]
    return "\n".join(lines) + "\n"


def main():
    out = ROOT / "build" / "models"
    out.mkdir(parents=True, exist_ok=True)
    for point in corners().values():
        for mismatch in (False, True):
            name = f"{point.name}{'_mm' if mismatch else ''}.spice"
            (out / name).write_text(f"* {point.name} models cut from {LIBRARY}\n" + "\n".join(model_lines(point, mismatch)) + "\n")
    print(f"wrote {len(corners()) * 2} model files in {out}")


if __name__ == "__main__":
    main()
