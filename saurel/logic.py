"""Icarus runs of the trim controller: its self-checking bench around the model, and its reset test.

Each compiles into $SIGNOFF_DIR (or a folder given on the command line), relays the bench's output, and
exits non-zero when the compile or the run fails or the bench prints no figure."""

import os
import re
import subprocess
import sys
from pathlib import Path

SOURCES = {
    "bench": (["rtl/saurel_trimctl.sv", "model/saurel_model.sv", "benches/trimctl_tb.sv"], "failures"),
    "reset": (["rtl/saurel_trimctl.sv", "benches/trimctl_reset_tb.sv"], "unknown_outputs"),
}


def run(name, folder):
    sources, figure = SOURCES[name]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(image), *sources], capture_output=True, text=True)
    if built.returncode != 0:
        print(built.stdout + built.stderr, file=sys.stderr)
        return f"iverilog failed on {' '.join(sources)}"
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    print(done.stdout, end="")
    print(done.stderr, end="", file=sys.stderr)
    if done.returncode != 0:
        return f"vvp exited with {done.returncode}"
    if len(re.findall(rf"(?m)^{figure} = \d+$", done.stdout)) != 1:
        return f"the bench printed no single '{figure} = N' line"
    return None


def main(argv):
    if len(argv) not in (1, 2) or argv[0] not in SOURCES:
        print(f"usage: python3 -m saurel.logic {'|'.join(SOURCES)} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR") or f"build/logic-{argv[0]}"
    error = run(argv[0], folder)
    if error:
        print(f"failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
