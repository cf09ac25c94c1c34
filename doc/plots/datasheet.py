"""Draws the datasheet's plots from the pattern_trim folder of a whole signoff run."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from saurel import levels, pattern, raw, trim  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot")
COLUMN = 0
SIZE = (6.0, 4.0)
DPI = 100
BEFORE, AFTER = 1e-9, 13e-9


def figures(log):
    """The name = value lines of a command bench's log."""
    found = {}
    for line in Path(log).read_text().splitlines():
        name, equals, value = line.partition("=")
        if equals:
            found[name.strip()] = float(value)
    return found


def deck_code(folder):
    match = re.search(r"^\* trim code (\d+)", (Path(folder) / "levels.sp").read_text(), re.M)
    if not match:
        raise ValueError(f"{folder}/levels.sp names no trim code")
    return int(match.group(1))


def source(folder):
    """The run folder from its build directory on, and the commit of the checkout that holds it."""
    folder = Path(folder).resolve()
    parts = folder.parts
    shown = Path(*parts[parts.index("build"):]) if "build" in parts else folder
    try:
        commit = subprocess.run(["git", "-C", str(folder), "rev-parse", "--short=7", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return str(shown)
    return f"{shown}, commit {commit}"


def footer(figure, text):
    figure.text(0.01, 0.01, text, fontsize=6.5, color="0.35")


# read waveforms

def held_reads(cycles):
    """The first read of the held ones and the first read of the held zeros, with their rising edges."""
    found = {}
    for cycle, start in zip(cycles, pattern.rises(cycles)):
        if cycle.read is None:
            continue
        value = {levels.ONES: 1, levels.ZEROS: 0}[cycle.expect]
        found.setdefault(value, (cycle.read, start))
    if set(found) != {0, 1}:
        raise ValueError("the run holds no read of a one or of a zero")
    return found


def window(data, start):
    time = data["time"]
    inside = (time >= start - BEFORE) & (time <= start + AFTER)
    if time[-1] < start + AFTER:
        raise ValueError(f"the run ends at {time[-1]:.4g} s, before the read at {start:.4g} s is over")
    return inside, (time[inside] - start) * 1e9


def draw_waveforms(folder, out, corner):
    folder = Path(folder)
    data = raw.read(folder / "levels.raw")
    reads = held_reads(levels.hold_sequence())
    code = deck_code(folder)
    trimmed = None
    log = folder.parent / "command.log"
    if log.exists():
        trimmed = int(figures(log)["code"])

    figure, (clock, lines, output) = plt.subplots(3, 1, sharex=True, figsize=SIZE, dpi=DPI,
                                                  gridspec_kw={"height_ratios": [1, 2, 1]})
    colours = {1: "tab:blue", 0: "tab:red"}
    names = {1: "one", 0: "zero"}

    # clock, wordline and strobe of the held one's read
    row, start = reads[1]
    inside, ns = window(data, start)
    clock.plot(ns, data["v(clk)"][inside], color="0.3", label="CLK")
    clock.plot(ns, data[f"v(xmacro.rwl{row})"][inside], color="tab:green", label=f"RWL{row}")
    clock.plot(ns, data["v(xmacro.sae)"][inside], color="tab:purple", label="SAE")

    # bitlines and outputs of both reads
    for value in (1, 0):
        row, start = reads[value]
        inside, ns = window(data, start)
        lines.plot(ns, data[f"v(xmacro.xcol{COLUMN}.rbl)"][inside], color=colours[value],
                   label=f"RBL, held {names[value]}")
        lines.plot(ns, data[f"v(xmacro.xcol{COLUMN}.refl)"][inside], color=colours[value], linestyle=":",
                   label=f"REFL, {names[value]} read")
        output.plot(ns, data[f"v(q{COLUMN})"][inside], color=colours[value], label=f"Q{COLUMN}, {names[value]}")

    # the trimmed code's tap, where the run reads at another code
    if trimmed is not None and trimmed != code:
        tap = data[f"v({levels.tap(trimmed)})"][inside]
        lines.plot(ns, tap, color="0.4", linestyle="--", linewidth=0.9, label=f"tap {trimmed} (trimmed)")

    # the legends sit in room left above and below the traces
    vdd = float(data["v(clk)"].max())
    clock.set_ylim(-0.1, 1.7 * vdd)
    lines.set_ylim(0.28 * vdd, 1.08 * vdd)
    output.set_ylim(-0.1, 1.7 * vdd)
    for axis, place in ((clock, "upper right"), (lines, "lower left"), (output, "upper right")):
        axis.grid(True, linewidth=0.3)
        axis.tick_params(labelsize=7)
        axis.set_ylabel("V", fontsize=7)
        axis.legend(fontsize=6, loc=place, ncol=3, framealpha=0.9)
    output.set_xlabel("time from the rising clock edge (ns)", fontsize=7)
    output.set_xlim(-BEFORE * 1e9, AFTER * 1e9)
    clock.set_title(f"Reads after 5 us of hold, {corner}, column {COLUMN}, code {code}, extracted column",
                    fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, source(folder))
    figure.savefig(out)
    plt.close(figure)


# levels and window at each corner

def draw_levels(run, out):
    run = Path(run)
    found = {corner: figures(run / corner / "command.log") for corner in CORNERS}
    positions = numpy.arange(len(CORNERS))

    figure, axis = plt.subplots(figsize=SIZE, dpi=DPI)
    for position, corner in zip(positions, CORNERS):
        level = found[corner]
        bottom = max(level["one_v"], level["vref0_v"])
        top = min(level["zero_v"], level["vref31_v"])
        axis.bar(position, top - bottom, bottom=bottom, width=0.5, color="tab:green", alpha=0.2,
                 label="window" if position == 0 else None)
        axis.text(position, top + 0.035, f"{level['window_mv']:.0f} mV", ha="center", fontsize=7)

        # the trimmed code's tap, on the ladder's equal steps
        tap = level["vref0_v"] + level["code"] / (trim.CODES - 1) * (level["vref31_v"] - level["vref0_v"])
        axis.hlines(tap, position - 0.25, position + 0.25, color="tab:green", linewidth=1.2,
                    label="trimmed tap" if position == 0 else None)
        axis.text(position + 0.28, tap, f"{level['code']:.0f}", va="center", fontsize=6.5, color="tab:green")

    style = {"vref31_v": ("VREF31", "0.3", "v"), "zero_v": ("held zero", "tab:red", "o"),
             "one_v": ("held one", "tab:blue", "o"), "vref0_v": ("VREF0", "0.3", "^")}
    for key, (label, colour, marker) in style.items():
        axis.scatter(positions, [found[corner][key] for corner in CORNERS], color=colour, marker=marker, s=22,
                     label=label, zorder=3)

    axis.set_xticks(positions, CORNERS)
    axis.set_ylabel("RBL just before SAE, and taps (V)", fontsize=7)
    axis.tick_params(labelsize=7)
    axis.grid(True, axis="y", linewidth=0.3)
    axis.legend(fontsize=6.5, loc="upper left", ncol=3)
    axis.set_ylim(0.6, 2.15)
    axis.set_title("Levels after 5 us of hold and the trim window, extracted column", fontsize=8)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    footer(figure, source(run))
    figure.savefig(out)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", help="the pattern_trim folder of a whole signoff run")
    parser.add_argument("--waveforms", help="level run folder of the read waveforms (default RUN/CORNER/level)")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    options = parser.parse_args(argv)

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    waveforms = options.waveforms or Path(options.run) / options.corner / "level"
    draw_waveforms(waveforms, out / "read_waveforms.png", options.corner)
    draw_levels(options.run, out / "levels.png")
    print(f"{out / 'read_waveforms.png'}\n{out / 'levels.png'}")


if __name__ == "__main__":
    main(sys.argv[1:])
