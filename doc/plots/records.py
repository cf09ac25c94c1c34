"""Plots of the model records from their result files: python3 doc/plots/records.py hold|trim RESULT PNG."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def read(path):
    """The key = value lines and the table that follows the first line without '=' of a result file."""
    values, table, header = {}, [], None
    for line in Path(path).read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        if header is None and "=" in line:
            key, value = line.split("=", 1)
            values[key.strip()] = value.strip()
        elif header is None:
            header = line.split()
        else:
            table.append(dict(zip(header, (float(word) for word in line.split()))))
    return values, table


def column(values):
    """The column that the record's block runs simulated, in a few words."""
    netlist = values.get("netlist", "")
    if "extracted" in netlist:
        return "extracted column"
    return "schematic column" if "schematic" in netlist or netlist.startswith("cells/") else netlist


def hold(path, png):
    values, table = read(path)
    holds = [row["hold_us"] for row in table]
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.semilogx(holds, [row["window_mv"] for row in table], "o-", label="window")
    axes.semilogx(holds, [row["margin_mv"] for row in table], "s-", label=f"margin at code {values['code']}")
    axes.set_xlabel("hold (us)")
    axes.set_ylabel("mV")
    axes.set_ylim(bottom=0)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="lower right")
    axes.set_title(f"model, ff_hot, {column(values)}", fontsize=10)
    figure.tight_layout()
    figure.savefig(png)


def trim(path, png):
    values, table = read(path)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    codes = [row["code"] for row in table]
    counts = [row["parts"] for row in table]
    axes.bar(codes, counts, width=0.8)
    for code, count in zip(codes, counts):
        axes.annotate(f"{count:g}", (code, count), ha="center", va="bottom", fontsize=8)
    axes.set_ylim(0, max(counts) * 1.15)
    axes.set_xlabel("programmed code")
    axes.set_ylabel("parts")
    axes.set_xlim(-0.5, 31.5)
    axes.set_title(f"model, {column(values)}: {values['passed']} of {values['parts']} parts trimmed", fontsize=10)
    figure.tight_layout()
    figure.savefig(png)


if __name__ == "__main__":
    kind, result, png = sys.argv[1:4]
    {"hold": hold, "trim": trim}[kind](result, png)
