#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

HOME = Path(__file__).resolve().parent.parent
FLOW = HOME / "flow"
NICKNAME = "sky130hd/trimctl/base"

LIBS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

STA = """\
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_db {odb}
read_spef -corner slow {spef}
read_spef -corner fast {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
foreach corner {{slow fast}} {{
  foreach side {{max min}} {{
    puts "slack $corner $side [format %.4f [sta::worst_slack -$side -corner $corner]]"
  }}
}}
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3
"""


def fail(message):
    print(f"trimctl flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env):
    with open(log, "w") as out:
        return subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode


def slacks(work, env):
    results = work / "results" / NICKNAME
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            fail(f"{path} was not written")
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    script = work / "slack.tcl"
    script.write_text(STA.format(slow=lib / LIBS["slow"], fast=lib / LIBS["fast"], odb=odb, spef=spef,
                                 sdc=FLOW / "trimctl.sdc"))
    log = work / "slack.log"
    if run(["openroad", "-no_init", "-exit", str(script)], log, env):
        fail(f"timing session failed, see {log}")
    return parse_slacks(log.read_text())


def parse_slacks(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"slack (slow|fast) (max|min) (-?\d+\.\d+)", line.strip())
        if match:
            found[(match[1], match[2])] = float(match[3])
    # the timer gives a huge slack where no path is constrained
    unconstrained = [f"{corner} {side}" for (corner, side), value in found.items() if abs(value) > 1000.0]
    if unconstrained:
        fail(f"no constrained path for {', '.join(unconstrained)}")
    missing = [f"{corner} {side}" for corner in LIBS for side in ("max", "min") if (corner, side) not in found]
    if missing:
        fail(f"no slack read for {', '.join(missing)}")
    return found


def parse_violations(text):
    counts = re.findall(r"Number of violations = (\d+)", text)
    if not counts:
        fail("the router printed no violation count")
    return int(counts[-1])


def violations(work):
    log = work / "logs" / NICKNAME / "5_2_route.log"
    if not log.is_file():
        fail(f"{log} was not written")
    return parse_violations(log.read_text())


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--threads", type=int, default=1)
    parser.add_argument("--out", default=str(HOME / "build" / "flow"))
    args = parser.parse_args()

    work = Path(args.out).resolve()
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    env = dict(os.environ)
    env.pop("MAKEFLAGS", None)
    flow_home = env.get("FLOW_HOME")
    if not flow_home or not env.get("PDK_ROOT"):
        fail("FLOW_HOME and PDK_ROOT must be set")

    begin = time.monotonic()
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
               f"NUM_CORES={args.threads}", "finish"]
    log = work / "flow.log"
    if run(command, log, env):
        fail(f"the flow failed, see {log}")
    elapsed = time.monotonic() - begin

    found = slacks(work, env)
    count = violations(work)

    for corner in LIBS:
        print(f"{corner}: setup {found[(corner, 'max')]:.3f} ns, hold {found[(corner, 'min')]:.3f} ns")
    print(f"flow_seconds = {elapsed:.0f}")
    print(f"setup_slack_ns = {min(found[(corner, 'max')] for corner in LIBS):.3f}")
    print(f"hold_slack_ns = {min(found[(corner, 'min')] for corner in LIBS):.3f}")
    print(f"route_violations = {count}")


if __name__ == "__main__":
    main()
