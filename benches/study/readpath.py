"""Read-path study: two columns of a candidate cell, one holding a one and one a zero, written, held with the
write bitline at the complement and read once, with the macro's timing, precharge and latch. Fourteen more
columns, one cell each, read ones into the same read source. Types out one deck a run, runs it and prints the
table of doc/notes/read-path-study.md.

    python3 benches/study/readpath.py decks            the candidates' decks at tt into benches/study/
    python3 benches/study/readpath.py table [JOBS [CANDIDATE ...]]
                                                       the table's runs, in build/study/
"""

import json
import re
import statistics
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from saurel import corners  # noqa: E402

CELLS = ROOT / "cells"
RUNS = ROOT / "build" / "study"
HOLD = 5e-6
LONG_HOLD = 20e-6
WRITE_EDGE = 10e-9
SETTLE_EDGE = 30e-9
OTHERS = 14

# the strobe as it was before the read source: SAE from late1 falling until late2 falls, after RWL is down
AFTER_WORDLINE = ("Xsae n11 n20 saen vdd vss saurel_nor2", "Xsae late1 late2b saen vdd vss saurel_nor2")

# wiring of a bitline: fixed part and part a cell, from the drawn column's extraction (22 fF over 16 cells)
# and, for the shorter cell, an estimate until it is drawn
TODAY = dict(storage="0.55 8", read="0.55", source="ground", strobe="after", refl="held", mim=2,
             rbl_wire=(0.0, 1.375))
SHORT = dict(storage="0.55 0.5", read="0.55", source="ground", strobe="early", refl="lumped", mim=0,
             rbl_wire=(5.0, 0.6))
CANDIDATES = {
    "today": TODAY,
    "short": SHORT,
    "ideal_source": dict(SHORT, source="ideal"),
    "follower": dict(SHORT, source="follower"),
    "follower_tap17": dict(SHORT, source="follower", tap=17),
    "follower_mim": dict(SHORT, source="follower", storage_mim=2),
    "follower_tap20": dict(SHORT, source="follower", tap=20),
}
LABELS = {
    "today": "0.55/8 storage at ground, strobe after RWL falls, REFL with 16 held-off devices (drawn column)",
    "short": "0.55/0.5 storage at ground, RWL closed 9 and strobe 11 delay stages after the rising edge, lumped REFL",
    "ideal_source": "as short, storage source held at 0.45 V by an ideal source",
    "follower": "as short, storage source on saurel_readsource from ladder tap 18, 0.763 of the supply (chosen)",
    "follower_tap17": "as follower, from ladder tap 17 (0.748 of the supply)",
    "follower_mim": "as follower, with a 2 x 2 um MIM capacitor on each storage node",
    "follower_tap20": "as follower, from ladder tap 20 (0.793 of the supply)",
}
CONDITIONS = [(process, vdd, temp) for process in ("ss_cold", "sf_hot", "fs_hot") for vdd in (1.62, 1.98)
              for temp in (0, 70)]
SEPARATION = [("ss_cold", 1.62, 0), ("fs_hot", 1.62, 70)]
SAMPLES = 20


def timing(candidate, folder):
    text = (CELLS / "saurel_timing.spice").read_text().replace(".include saurel_logic.spice",
                                                               f".include {CELLS / 'saurel_logic.spice'}")
    if candidate["strobe"] == "after":
        if AFTER_WORDLINE[0] not in text:
            raise SystemExit("the timing cell no longer holds the strobe line that the study swaps")
        text = text.replace(*AFTER_WORDLINE)
    path = folder / "timing.spice"
    path.write_text(text)
    return path


def ladder(candidate, folder):
    """The ladder, with its port to the read source moved to the candidate's tap."""
    if "tap" not in candidate:
        return CELLS / "saurel_ladder.spice"
    text = (CELLS / "saurel_ladder.spice").read_text()
    port = ".subckt saurel_ladder trim0 trim1 trim2 trim3 trim4 vref tap18 vdd vss"
    if port not in text:
        raise SystemExit("the ladder no longer has the port that the study moves")
    path = folder / "ladder.spice"
    path.write_text(text.replace(port, port.replace("tap18", f"tap{candidate['tap']}")))
    return path


def column(side, candidate, rows):
    """One column of `rows` cells on its bitline. Row 0 is the cell under test, the others hold the opposite value."""
    storage_w, storage_l = candidate["storage"].split()
    read_w = candidate["read"]
    source = "vss" if candidate["source"] == "ground" else "vrs"
    lines = []
    for row in range(rows):
        sn, mid = f"sn{side}_{row}", f"mid{side}_{row}"
        wwlb, rwl = ("wwlb0", "rwl0") if row == 0 else ("vdd", "vss")
        lines += [f"Xw{side}_{row} {sn} {wwlb} wbl{side} vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42",
                  f"Xs{side}_{row} {mid} {sn} {source} vss sky130_fd_pr__nfet_01v8 w={storage_w} l={storage_l} ad=0.16 as=0.16 pd=1.68 ps=1.68",
                  f"Xr{side}_{row} rbl{side} {rwl} {mid} vss sky130_fd_pr__nfet_01v8 w={read_w} l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68"]
        if candidate.get("storage_mim"):
            lines.append(f"Xm{side}_{row} {sn} vss sky130_fd_pr__cap_mim_m3_1 w={candidate['storage_mim']} l={candidate['storage_mim']}")
        if row:
            lines.append(f".ic v({sn})={{{'vdd' if side == 'a' else 0}}}")
    fixed, per_cell = candidate["rbl_wire"]
    wire = fixed + per_cell * rows
    lines.append(f"Cwire{side} rbl{side} vss {wire:.4g}f")
    if candidate["refl"] == "held":
        lines += [f"Xd{side}_{row} refl{side} vss vss vss sky130_fd_pr__nfet_01v8 w={read_w} l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68"
                  for row in range(rows)]
        lines.append(f"Cwirer{side} refl{side} vss {wire:.4g}f")
        lines.append(f"Xmr{side} rbl{side} vss sky130_fd_pr__cap_mim_m3_1 w={candidate['mim']} l={candidate['mim']}")
        lines.append(f"Xmf{side} refl{side} vss sky130_fd_pr__cap_mim_m3_1 w={candidate['mim']} l={candidate['mim']}")
    else:
        # the lumped reference line carries as much as the bitline's wire and drains
        lines.append(f"Cwirer{side} refl{side} vss {wire + 0.3 * rows:.4g}f")
    lines += [f"Xpre{side} rbl{side} refl{side} vref preb pre vdd vss saurel_precharge",
              f"Xsa{side} rbl{side} refl{side} sae q{side} vdd vss saurel_sa",
              f"Xload{side} q{side} qn{side} vdd vss saurel_inv"]
    return lines


def deck(name, hold=HOLD, rows=16, folder=None):
    candidate = CANDIDATES[name]
    read_at = SETTLE_EDGE + hold
    stop = read_at + 9e-9
    ns = lambda seconds: f"{seconds * 1e9:.6g}n"
    timing_file = timing(candidate, folder)
    lines = [f"* read-path study, candidate {name}: {LABELS[name]}",
             "* generated by benches/study/readpath.py: edit that script, not this deck",
             f".include {CELLS / 'saurel_logic.spice'}", f".include {CELLS / 'saurel_precharge.spice'}",
             f".include {CELLS / 'saurel_sa.spice'}", f".include {CELLS / 'saurel_wbldrv.spice'}",
             f".include {timing_file}", ".options klu", "", "vdd vdd 0 {vdd}", "vss vss 0 0", "",
             "* clock: the write cycle, the cycle that drives the complement, and the read after the hold",
             "vclk sclk 0 pwl(0 0 " + " ".join(f"{ns(edge - 0.1e-9)} 0 {ns(edge + 0.1e-9)} {{vdd}} {ns(edge + 3.9e-9)} {{vdd}} {ns(edge + 4.1e-9)} 0"
                                                for edge in (WRITE_EDGE, SETTLE_EDGE, read_at)) + ")",
             "rclk sclk clk 300",
             "Xtiming clk ck ckb rwinb sae preb pre wen wenb vdd vss saurel_timing", "",
             "* read row 0 in the read cycle, through the row driver's gates",
             f"vre sre 0 pwl(0 0 {ns(read_at - 8e-9)} 0 {ns(read_at - 7.8e-9)} {{vdd}})", "rre sre re 300",
             "Xlre re ckb ck ren renb vdd vss saurel_latch", f"Xrg {'ckb' if candidate['strobe'] == 'after' else 'rwinb'} renb rgate vdd vss saurel_nor2",
             "Xra0 vdd vdd rgate pa0b vdd vss saurel_nand3", "Xrwl0 pa0b vss rwl0 vdd vss saurel_rwlnor2",
             "Crwl0 rwl0 vss 60f", "",
             "* write row 0 in the first cycle",
             f"vwe swe 0 pwl(0 0 {ns(WRITE_EDGE + 1e-9)} 0 {ns(WRITE_EDGE + 1.2e-9)} {{vdd}} {ns(WRITE_EDGE + 21e-9)} {{vdd}} {ns(WRITE_EDGE + 21.2e-9)} 0)",
             "rwe swe we 300", "Xlwe we ck ckb wel welb vdd vss saurel_latch", "Xwg wenb welb wgate vdd vss saurel_nor2",
             "Xwwl0 wgate vdd wwlb0 vdd vss saurel_nand2", "Cwwlb0 wwlb0 vss 80f", "",
             "* column a writes a one and column b a zero, then each holds with its write bitline at the complement"]
    for side, (first, then) in (("a", ("{vdd}", "0")), ("b", ("0", "{vdd}"))):
        lines += [f"vd{side} sd{side} 0 pwl(0 {first} {ns(WRITE_EDGE + 21e-9)} {first} {ns(WRITE_EDGE + 21.2e-9)} {then})",
                  f"rd{side} sd{side} d{side} 300", f"Xwrite{side} d{side} ck ckb wen wenb wbl{side} vdd vss saurel_wbldrv",
                  f"Cwbl{side} wbl{side} vss {3 + 0.6 * rows:.4g}f"]
    lines += ["", "* the reference level, ideal here because the ladder is not under study", "vref vref 0 {0.85*vdd}", ""]
    if candidate["source"] == "ideal":
        lines += ["vrs vrs 0 0.45", ""]
    elif candidate["source"] == "follower":
        lines += [f".include {ladder(candidate, folder)}", f".include {CELLS / 'saurel_readsource.spice'}",
                  "Xladder vss vss vss vss vss vrefl vread vdd vss saurel_ladder",
                  "Xread vread vrs vdd vss saurel_readsource", "Cjunction vrs vss 60f", "Cwire vrs vss 120f", ""]
    source = "vss" if candidate["source"] == "ground" else "vrs"
    storage_w, storage_l = candidate["storage"].split()
    lines.append("* fourteen more columns read ones into the same source")
    for index in range(OTHERS):
        lines += [f"Xop{index} rblo{index} preb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
                  f"Xos{index} mido{index} vdd {source} vss sky130_fd_pr__nfet_01v8 w={storage_w} l={storage_l} ad=0.16 as=0.16 pd=1.68 ps=1.68",
                  f"Xor{index} rblo{index} rwl0 mido{index} vss sky130_fd_pr__nfet_01v8 w={candidate['read']} l=0.15 ad=0.16 as=0.16 pd=1.68 ps=1.68",
                  f"Cro{index} rblo{index} vss {candidate['rbl_wire'][0] + candidate['rbl_wire'][1] * rows + 8:.4g}f"]
    lines.append("")
    for side in "ab":
        lines += column(side, candidate, rows)
    lines += ["", "* step limit through the write and the read",
              f"vpace pace_gate 0 pwl(0 0 {ns(WRITE_EDGE - 1e-9)} 0 {ns(WRITE_EDGE - 0.9e-9)} 1 {ns(WRITE_EDGE + 40e-9)} 1 "
              f"{ns(WRITE_EDGE + 40.1e-9)} 0 {ns(read_at - 1e-9)} 0 {ns(read_at - 0.9e-9)} 1 {ns(stop)} 1)",
              "bpace pace 0 v = v(pace_gate)*sin(2*3.14159265*0.15/100p*time)", "cpace pace 0 1p", "",
              f".tran 20p {ns(stop)} 0 {200e-9 * 1e12 if hold > 10e-6 else 100e-9 * 1e12:.6g}p",
              ".control", "save v(rbla) v(rblb) v(sae) v(rwl0) v(clk) v(sna_0) v(snb_0) v(qa) v(qb)", "run"]
    return "\n".join(lines)


def measures(read_at, vdd):
    half, tenth = vdd / 2, vdd / 10
    ns = lambda seconds: f"{seconds * 1e9:.6g}n"
    start = ns(read_at - 1e-9)
    return [f"meas tran t_rwl when v(rwl0)={half:.6g} rise=1 td={start}",
            f"meas tran t_rwl_fall when v(rwl0)={half:.6g} fall=1 td={start}",
            f"meas tran rbl_one_closed find v(rbla) when v(rwl0)={half:.6g} fall=1 td={start}",
            f"meas tran rbl_zero_closed find v(rblb) when v(rwl0)={half:.6g} fall=1 td={start}",
            f"meas tran t_sae when v(sae)={tenth:.6g} rise=1 td={start}",
            f"meas tran sn_zero_written find v(snb_0) at={ns(SETTLE_EDGE + 5e-9)}",
            f"meas tran sn_one_written find v(sna_0) at={ns(SETTLE_EDGE + 5e-9)}",
            f"meas tran sn_zero_held find v(snb_0) at={ns(read_at - 0.2e-9)}",
            f"meas tran sn_one_held find v(sna_0) at={ns(read_at - 0.2e-9)}",
            f"meas tran rbl_one find v(rbla) when v(sae)={tenth:.6g} rise=1 td={start}",
            f"meas tran rbl_zero find v(rblb) when v(sae)={tenth:.6g} rise=1 td={start}",
            f"meas tran q_one find v(qa) at={ns(read_at + 8e-9)}",
            f"meas tran q_zero find v(qb) at={ns(read_at + 8e-9)}"]


def finish(text, read_at, vdd):
    """A typed-out deck with the measures of its read at the given supply."""
    return "\n".join([text, *measures(read_at, vdd), "rusage time", ".endc", ".end", ""])


def run(name, process, vdd, temp, hold=HOLD, rows=16, seed=None):
    tag = f"{name}_{process}_{vdd:g}v_{temp:g}c_{hold * 1e6:g}us_{rows}" + (f"_s{seed}" if seed else "")
    folder = RUNS / tag
    folder.mkdir(parents=True, exist_ok=True)
    point = corners.corner(process)
    text = finish(deck(name, hold, rows, folder), SETTLE_EDGE + hold, vdd)
    header = corners.header(point, seed, vdd, temp)
    (folder / "run.sp").write_text(f"* {tag}\n{header}{text.split(chr(10), 1)[1]}")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={"SPICE_USERINIT_DIR": str(folder), "PATH": "/usr/local/bin:/usr/bin:/bin"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    found = {key: float(value) for key, value in re.findall(r"(?m)^(\w+)\s*=\s*([-+0-9.eE]+)", log)}
    needed = ("t_rwl", "t_rwl_fall", "t_sae", "rbl_one", "rbl_zero", "rbl_one_closed", "rbl_zero_closed",
              "sn_zero_written", "sn_one_held", "sn_zero_held")
    if done.returncode or any(key not in found for key in needed):
        raise RuntimeError(f"{folder}/run.log: the run gave no {', '.join(k for k in needed if k not in found)}")
    # a one and a zero separate while the wordline is up, (I1 - I0) / C_RBL
    pulse = found["t_rwl_fall"] - found["t_rwl"]
    return found | {"vdd": vdd, "one_share": found["rbl_one"] / vdd, "zero_share": found["rbl_zero"] / vdd,
                    "development_ns": pulse * 1e9,
                    "separation_mv_ns": (found["rbl_zero_closed"] - found["rbl_one_closed"]) / pulse * 1e-6}


def table(jobs=4, names=None):
    runs = []
    for name in names or CANDIDATES:
        runs += [(name, *condition) for condition in CONDITIONS]
        runs += [(name, *condition, HOLD, 64) for condition in SEPARATION]
        runs += [(name, "ff_hot", 1.98, 70, LONG_HOLD)]
        runs += [(name, "fs_hot", 1.62, 70, HOLD, 16, seed) for seed in range(1, SAMPLES + 1)]
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda args: run(*args), runs))
    found = dict(zip(runs, results))
    saved = RUNS / "table.json"
    known = json.loads(saved.read_text()) if saved.exists() else {}
    known |= {" ".join(map(str, key)): value for key, value in found.items()}
    saved.write_text(json.dumps(known, indent=1))
    report({tuple(convert(word) for word in key.split()): value for key, value in known.items()})


def convert(word):
    try:
        return int(word) if word.isdigit() else float(word)
    except ValueError:
        return word


def report(found):
    for name in CANDIDATES:
        print(f"\n{name}: {LABELS[name]}\n")
        print("| Corner | VDD | T | Zero's storage node (V) | One at the strobe (of VDD) | Zero at the strobe (of VDD) | RWL high (ns) |")
        print("|---|---|---|---|---|---|---|")
        rows = [(condition, found[(name, *condition)]) for condition in CONDITIONS]
        for (process, vdd, temp), value in rows:
            print(f"| {process} | {vdd:g} | {temp:g} | {value['sn_zero_written']:.3f} | {value['one_share']:.3f} | "
                  f"{value['zero_share']:.3f} | {value['development_ns']:.2f} |")
        ones = max(value["one_share"] for _, value in rows)
        zeros = min(value["zero_share"] for _, value in rows)
        print(f"\nhighest one {ones:.3f}, lowest zero {zeros:.3f} of VDD: static window {zeros - ones:.3f} of VDD")
        for condition in SEPARATION:
            short, long = found[(name, *condition)], found[(name, *condition, HOLD, 64)]
            print(f"separation at {condition[0]} {condition[1]:g} V {condition[2]:g} C: {short['separation_mv_ns']:.0f} mV/ns "
                  f"on 16 cells, {long['separation_mv_ns']:.0f} mV/ns on 64 cells (one {long['one_share']:.3f}, zero {long['zero_share']:.3f})")
        held = found[(name, "ff_hot", 1.98, 70, LONG_HOLD)]
        print(f"hold at ff_hot over {LONG_HOLD * 1e6:g} us: one {held['sn_one_written']:.3f} to {held['sn_one_held']:.3f} V, "
              f"zero {held['sn_zero_written']:.3f} to {held['sn_zero_held']:.3f} V")
        samples = [found[(name, "fs_hot", 1.62, 70, HOLD, 16, seed)] for seed in range(1, SAMPLES + 1)]
        windows = [(value["rbl_zero"] - value["rbl_one"]) * 1e3 for value in samples]
        print(f"fs_hot 1.62 V 70 C, {SAMPLES} mismatch samples: window {statistics.mean(windows):.0f} mV mean, "
              f"{statistics.stdev(windows):.1f} mV sigma, {min(windows):.0f} mV lowest")


def decks():
    for name in CANDIDATES:
        folder = RUNS / f"{name}_deck"
        folder.mkdir(parents=True, exist_ok=True)
        text = finish(deck(name, HOLD, 16, folder), SETTLE_EDGE + HOLD, 1.8)
        text = text.replace(str(folder / "timing.spice"), "timing.spice (the macro's timing, with the strobe the candidate uses)")
        (ROOT / "benches" / "study" / f"{name}.sp").write_text(text.replace(str(ROOT) + "/", "../../"))


if __name__ == "__main__":
    if sys.argv[1:2] == ["decks"]:
        decks()
    elif sys.argv[1:2] == ["table"]:
        table(int(sys.argv[2]) if len(sys.argv) > 2 else 4, sys.argv[3:] or None)
    else:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
