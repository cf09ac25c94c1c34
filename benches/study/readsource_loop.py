"""Loop gain of the read source's follower, with the loop broken at the sink's gate. The block is read from
cells/saurel_readsource.spice and only the sink's gate is moved to the break, so the deck follows the cell.

    python3 benches/study/readsource_loop.py           the loop at the corners and crossings, in build/study/loop/
"""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from saurel import corners, levels  # noqa: E402

CELL = ROOT / "cells" / "saurel_readsource.spice"
RUNS = ROOT / "build" / "study" / "loop"
SINK = re.compile(r"(?m)^(Xsink\s+vrs\s+)x(\s+vss\s+vss\s+sky130_fd_pr__nfet_01v8\s+(.*))$")
# the ladder's tap for the read source, as a share of the supply
TAP_SHARE = (33.5 + levels.READ_TAP) / 67.5
POINTS = [("tt", 1.8, 27), ("ss_cold", 1.62, 0), ("ss_cold", 1.62, 70), ("ff_hot", 1.98, 70), ("ff_hot", 1.98, 0),
          ("sf_hot", 1.98, 70), ("sf_hot", 1.62, 0), ("fs_hot", 1.62, 70), ("fs_hot", 1.98, 0)]


def broken_cell():
    text = CELL.read_text()
    found = SINK.search(text)
    if not found:
        raise SystemExit(f"{CELL} has no sink 'Xsink vrs x vss vss ...' to break the loop at")
    sizes = found[3]
    text = SINK.sub(r"\1xg\2", text)
    text = text.replace(".subckt saurel_readsource vread vrs vdd vss", ".subckt readsource_broken vread vrs xg vdd vss")
    # the sink's gate stays on x as a load
    text = text.replace(".ends saurel_readsource", f"Xgate_load vss x vss vss sky130_fd_pr__nfet_01v8 {sizes}\n"
                                                     "* the break, dc through a large inductor\nlbreak x xg 1g\n"
                                                     ".ends readsource_broken")
    return text


def deck(process, vdd, temp):
    return "\n".join([f"* read source loop gain, {process} {vdd:g} V {temp:g} C",
                      corners.header(corners.corner(process), None, vdd, temp).rstrip(), broken_cell(),
                      "vdd vdd 0 {vdd}", "vss vss 0 0", f"vb vread 0 {{{TAP_SHARE:.6f}*vdd}}",
                      "Xread vread vrs xg vdd vss readsource_broken",
                      "* the array on vrs, as the readsource bench has it", "Cjunction vrs vss 60f", "Cwire vrs vss 120f",
                      "* ac injected at the sink's gate", "cinject xg inject 1", "vinject inject 0 dc 0 ac 1",
                      ".control", "op", "print v(vrs)", "ac dec 20 1k 10g", "let loop = -v(xread.x)/v(xg)",
                      "let magnitude = db(loop)", "let phase = 180/pi*cph(loop)",
                      "meas ac crossover when magnitude=0 fall=1", "meas ac phase_at find phase when magnitude=0 fall=1",
                      "meas ac dc_gain find magnitude at=1k", "let margin = phase_at + 180", "print crossover margin dc_gain",
                      ".endc", ".end", ""])


def run(point):
    folder = RUNS / "_".join(map(str, point))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop.sp").write_text(deck(*point))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True,
                          env={"SPICE_USERINIT_DIR": str(folder), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    found = dict(re.findall(r"(?m)^(v\(vrs\)|crossover|margin|dc_gain)\s*=\s*(\S+)", done.stdout))
    if len(found) < 4:
        raise RuntimeError(f"{folder}/loop.sp gave {found}")
    return {key: float(value) for key, value in found.items()}


def main():
    with ThreadPoolExecutor(2) as pool:
        results = list(pool.map(run, POINTS))
    print("| Corner | VDD | T | vrs (V) | Loop gain at dc (dB) | Crossover (MHz) | Phase margin (deg) |")
    print("|---|---|---|---|---|---|---|")
    for (process, vdd, temp), found in zip(POINTS, results):
        print(f"| {process} | {vdd:g} | {temp:g} | {found['v(vrs)']:.3f} | {found['dc_gain']:.1f} | "
              f"{found['crossover'] / 1e6:.0f} | {found['margin']:.0f} |")


if __name__ == "__main__":
    main()
