import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("ihp-sg13g2/pll_ctrl/base")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class ReportError(Exception):
    pass


def read_report(path):
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text()


def number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{source}: {text!r} is not a number") from None
    if not math.isfinite(value) or abs(value) >= 1e29:      # OpenSTA's slack with no path
        raise ReportError(f"{source}: no finite value ({text})")
    return value


# STATIC TIMING
def parse_slack(text, source):
    found = {}
    for kind in ("setup", "hold"):
        values = re.findall(rf"^worst {kind} slack (\S+)$", text, re.M)
        if len(values) != 1:
            raise ReportError(f"{source}: {len(values)} lines of worst {kind} slack")
        found[kind] = number(values[0], source)
    return found["setup"], found["hold"]


def run_sta(corner, results, work):
    platform = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib"
    env = dict(os.environ,
               FLOW_LIBERTY=str(platform / LIBERTY[corner]),
               FLOW_NETLIST=str(results / "6_final.v"),
               FLOW_SPEF=str(results / "6_final.spef"),
               FLOW_SDC=str(ROOT / "flow/constraint.sdc"))
    for name in ("FLOW_LIBERTY", "FLOW_NETLIST", "FLOW_SPEF"):
        if not Path(env[name]).is_file():
            raise ReportError(f"missing {env[name]}")
    report = work / f"sta_{corner}.rpt"
    with open(report, "w") as output:
        done = subprocess.run(["sta", "-no_init", "-exit", str(ROOT / "flow/sta.tcl")],
                              stdout=output, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise ReportError(f"sta stopped with exit {done.returncode}, see {report}")
    return report


# ROUTING
def count_drc(text, source):
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"{source}: unparsed line {line!r}")
    return count


def check_route_log(text, source):
    if "Complete detail routing." not in text:
        raise ReportError(f"{source}: detailed routing did not complete")


def count_antenna(text, source):
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations", text)
    if not counts:
        raise ReportError(f"{source}: no antenna check")
    return int(counts[-1])


def count_unrouted(text, source):
    names = []
    total = None
    for line in text.splitlines():
        if match := re.fullmatch(r"unrouted net (\S+)", line):
            names.append(match[1])
        elif match := re.fullmatch(r"unrouted nets (\d+)", line):
            total = int(match[1])
        elif line.strip():
            raise ReportError(f"{source}: unparsed line {line!r}")
    if total is None:
        raise ReportError(f"{source}: no count of unrouted nets")
    if total != len(names):
        raise ReportError(f"{source}: {len(names)} nets listed against a count of {total}")
    return total


# FLOW
def run_flow(work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    with open(log, "w") as output:
        done = subprocess.run(["bash", str(ROOT / "flow/run.sh"), str(work)],
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        print("\n".join(log.read_text().splitlines()[-30:]))
        raise ReportError(f"the flow stopped with exit {done.returncode}, see {log}")
    return log


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    started = time.time()
    try:
        if not os.environ.get("FLOW_HOME"):
            raise ReportError("FLOW_HOME does not name the OpenROAD flow")
        print(f"# flow log {run_flow(work)}")
        reports = work / "reports" / DESIGN
        logs = work / "logs" / DESIGN
        results = work / "results" / DESIGN

        slack = {}
        for corner in LIBERTY:
            report = run_sta(corner, results, work)
            slack[corner] = parse_slack(read_report(report), report)

        drc_report = reports / "5_route_drc.rpt"
        route_log = logs / "5_2_route.log"
        antenna_report = reports / "drt_antennas.log"
        unrouted_report = reports / "5_route_unrouted.rpt"
        final_report = reports / "6_finish.rpt"
        final_metrics = logs / "6_report.json"

        route_text = read_report(route_log)
        check_route_log(route_text, route_log)
        drc = count_drc(read_report(drc_report), drc_report)
        antenna = count_antenna(route_text, route_log)
        if antenna == 0 and read_report(antenna_report).strip():
            raise ReportError(f"{antenna_report} lists violations that {route_log} does not count")
        unrouted = count_unrouted(read_report(unrouted_report), unrouted_report)

        flow_setup = re.search(r"^worst slack max (\S+)$", read_report(final_report), re.M)
        if not flow_setup:
            raise ReportError(f"{final_report}: no worst slack")
        metrics = json.loads(read_report(final_metrics))
        try:
            cells = metrics["finish__design__instance__count__stdcell"]
            cell_area = metrics["finish__design__instance__area__stdcell"]
            die_area = metrics["finish__design__die__area"]
        except KeyError as missing:
            raise ReportError(f"{final_metrics}: no {missing}") from None
    except ReportError as problem:
        print(f"error: {problem}")
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {final_metrics}: {cells} cells without fill, {cell_area:.0f} um2 of cells, die {die_area:.0f} um2")
    print(f"# {final_report}: worst setup slack {flow_setup[1]} ns over both corners")
    print(f"# cpu time {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"# wall time {time.time() - started:.0f} s")

    for corner in LIBERTY:
        setup, hold = slack[corner]
        print(f"# {work / f'sta_{corner}.rpt'}")
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"# {work / f'sta_{corner}.rpt'}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")

    print(f"# {drc_report} ({drc}), {route_log} antenna check ({antenna}), {unrouted_report} ({unrouted})")
    print(f"violations = {drc + antenna + unrouted}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
