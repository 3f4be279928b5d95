import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = Path("ihp-sg13g2/pll_ctrl/base")
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
DRC_DECK = "sg13g2_minimal.lydrc"
FINAL_COUNTS = {
    "slew": ("finish max_slew_violation_count", "max slew violation count"),
    "capacitance": ("finish max_cap_violation_count", "max cap violation count"),
    "fanout": ("finish max_fanout_violation_count", "max fanout violation count"),
}
FINAL_VIOLATORS = "finish report_check_types -max_slew -max_cap -max_fanout -violators"


class ReportError(Exception):
    pass


class SetupError(Exception):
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


# SETUP CHECKS
def only_line(lines, pattern, source):
    found = [match for line in lines if (match := re.fullmatch(pattern, line))]
    if len(found) != 1:
        raise ReportError(f"{source}: {len(found)} lines matching {pattern!r}")
    return found[0], lines.index(found[0].string)


def listed(lines, start, count, indent, source):
    items = lines[start:start + count]
    if len(items) != count or not all(re.fullmatch(rf"{indent}\S+", item) for item in items):
        raise ReportError(f"{source}: {count} items expected after line {start}")
    return [item.strip() for item in items]


def parse_check_setup(text, source):
    lines = text.splitlines()
    _, begin = only_line(lines, r"check_setup begin", source)
    _, end = only_line(lines, r"check_setup end", source)
    if end < begin:
        raise ReportError(f"{source}: check_setup ends before it begins")
    findings = {}
    index = begin + 1
    while index < end:
        match = re.fullmatch(r"Warning: There (?:is|are) (\d+) (.+?)\.", lines[index])
        if not match:
            raise ReportError(f"{source}: unparsed check_setup line {lines[index]!r}")
        count = int(match[1])
        items = listed(lines[:end], index + 1, count, "  ", source)
        findings[match[2]] = items
        index += 1 + count
    return findings


def parse_annotation(text, source):
    lines = text.splitlines()
    whole, index = only_line(lines, r"Found (\d+) unannotated drivers\.", source)
    unannotated = listed(lines, index + 1, int(whole[1]), " ", source)
    after = index + 1 + len(unannotated)
    partial = re.fullmatch(r"Found (\d+) partially unannotated drivers\.", lines[after] if after < len(lines) else "")
    if not partial:
        raise ReportError(f"{source}: no count of partially unannotated drivers")
    partly = []
    for line in lines[after + 1:]:
        if re.fullmatch(r" \S+", line):
            partly.append(line.strip())
        elif not re.fullmatch(r"  \S+", line):        # the loads without parasitics of the driver above
            break
    if len(partly) != int(partial[1]):
        raise ReportError(f"{source}: {len(partly)} partially unannotated drivers listed against {partial[1]}")

    floating = [match[1] for line in lines if (match := re.fullmatch(r"floating output (\S+)", line))]
    total, _ = only_line(lines, r"floating outputs (\d+)", source)
    if int(total[1]) != len(floating):
        raise ReportError(f"{source}: {len(floating)} floating outputs listed against a count of {total[1]}")

    # A driver without a net has nothing to annotate, so only driven nets count.
    unannotated = [pin for pin in unannotated if pin not in floating]
    return unannotated, partly, floating


def setup_problems(text, source):
    problems = [f"{len(items)} {kind}" for kind, items in parse_check_setup(text, source).items()]
    unannotated, partly, _ = parse_annotation(text, source)
    if unannotated:
        problems.append(f"{len(unannotated)} unannotated drivers ({', '.join(unannotated[:5])})")
    if partly:
        problems.append(f"{len(partly)} partially unannotated drivers ({', '.join(partly[:5])})")
    return problems


# POWER
def parse_power(text, label, source):
    lines = text.splitlines()
    _, start = only_line(lines, rf"power {label}", source)
    for line in lines[start + 1:]:
        if line.startswith("power "):
            break
        if line.startswith("Total"):
            fields = line.split()
            if len(fields) != 6 or fields[5] != "100.0%":
                raise ReportError(f"{source}: unparsed power line {line!r}")
            watts = number(fields[4], source)
            if watts <= 0:
                raise ReportError(f"{source}: total power {watts} W {label}")
            return watts
    raise ReportError(f"{source}: no total power {label}")


def run_timing_tool(command, script, files, report):
    """Runs a timing script on the routed design, its inputs in FLOW_* variables, its output into report."""
    platform = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/lib"
    env = dict(os.environ, FLOW_SDC=str(ROOT / "flow/constraint.sdc"),
               **{name: str(platform / path if name == "FLOW_LIBERTY" else path) for name, path in files.items()})
    for name in files:
        if not Path(env[name]).is_file():
            raise ReportError(f"missing {env[name]}")
    with open(report, "w") as output:
        done = subprocess.run([*command, str(ROOT / script)], stdout=output, stderr=subprocess.STDOUT, env=env)
    if done.returncode != 0:
        raise ReportError(f"{command[0]} stopped with exit {done.returncode}, see {report}")
    return report


def run_sta(corner, results, work):
    return run_timing_tool(["sta", "-no_init", "-exit"], "flow/sta.tcl",
                           {"FLOW_LIBERTY": LIBERTY[corner], "FLOW_NETLIST": results / "6_final.v",
                            "FLOW_SPEF": results / "6_final.spef"}, work / f"sta_{corner}.rpt")


def run_typical(results, work):
    return run_timing_tool(["openroad", "-no_init", "-no_splash", "-exit"], "flow/typical.tcl",
                           {"FLOW_LIBERTY": TYPICAL_LIBERTY, "FLOW_DB": results / "6_final.odb",
                            "FLOW_SPEF": results / "6_final.spef"}, work / "typical.rpt")


# FINAL REPORT
def report_sections(text, source):
    lines = text.splitlines()
    sections = {}
    title = None
    index = 0
    while index < len(lines):
        line = lines[index]
        if re.fullmatch(r"=+", line) and len(line) > 20:
            if index + 2 >= len(lines) or not re.fullmatch(r"-+", lines[index + 2]):
                raise ReportError(f"{source}: section heading without its rule at line {index + 1}")
            title = lines[index + 1].strip()
            if title in sections:
                raise ReportError(f"{source}: section {title!r} twice")
            sections[title] = []
            index += 3
            continue
        if title is None:
            if line.strip():
                raise ReportError(f"{source}: unparsed line {line!r} before the first section")
        else:
            sections[title].append(line)
        index += 1
    return {title: [line for line in body if line.strip()] for title, body in sections.items()}


def section(sections, title, source):
    if title not in sections:
        raise ReportError(f"{source}: no section {title!r}")
    return sections[title]


def count_final(text, source):
    sections = report_sections(text, source)
    counts = {}
    for kind, (title, prefix) in FINAL_COUNTS.items():
        body = section(sections, title, source)
        match = re.fullmatch(rf"{prefix} (\d+)", body[0]) if len(body) == 1 else None
        if not match:
            raise ReportError(f"{source}: unparsed section {title!r}: {body!r}")
        counts[kind] = int(match[1])
    violators = section(sections, FINAL_VIOLATORS, source)
    if violators and not any(counts.values()):
        raise ReportError(f"{source}: violators listed against counts of zero")
    worst = section(sections, "finish report_worst_slack", source)
    match = re.fullmatch(r"worst slack max (\S+)", worst[0]) if len(worst) == 1 else None
    if not match:
        raise ReportError(f"{source}: unparsed worst slack {worst!r}")
    return counts, number(match[1], source)


# DRC AFTER FILL
def run_drc(results, work):
    gds = results / "6_final.gds"
    deck = Path(os.environ["FLOW_HOME"]) / "platforms/ihp-sg13g2/drc" / DRC_DECK
    for path in (gds, deck):
        if not path.is_file():
            raise ReportError(f"missing {path}")
    database = work / "drc.lyrdb"
    log = work / "drc.log"
    database.unlink(missing_ok=True)

    # Density rules apply to the whole chip with its fill, not to a block, so they are left out.
    with open(log, "w") as output:
        done = subprocess.run(["klayout", "-b", "-zz", "-rd", f"in_gds={gds}", "-rd", f"report_file={database}",
                               "-rd", "densityRules=false", "-r", str(deck)],
                              stdout=output, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise ReportError(f"klayout stopped with exit {done.returncode}, see {log}")
    return log, database


def count_drc_log(text, source):
    rules = {}
    total = None
    for line in text.splitlines():
        if line in ("DRC: batch mode", "") or re.fullmatch(r"Runtime in seconds: [\d.]+", line):
            continue
        if match := re.fullmatch(r"Number of DRC errors: (\d+)", line):
            if total is not None:
                raise ReportError(f"{source}: two counts of DRC errors")
            total = int(match[1])
        elif match := re.fullmatch(r"(\S+): (\d+)", line):
            rules[match[1]] = rules.get(match[1], 0) + int(match[2])
        else:
            raise ReportError(f"{source}: unparsed line {line!r}")
    if total is None:
        raise ReportError(f"{source}: no count of DRC errors, the deck did not finish")
    if not rules:
        raise ReportError(f"{source}: no rule was checked")
    if sum(rules.values()) != total:
        raise ReportError(f"{source}: rules add up to {sum(rules.values())} against a total of {total}")
    return total, {rule: count for rule, count in rules.items() if count}


def count_drc_items(text, source):
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as problem:
        raise ReportError(f"{source}: {problem}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ReportError(f"{source}: not a KLayout report database")
    if root.findtext("top-cell") != "pll_ctrl" or not categories.findall("category"):
        raise ReportError(f"{source}: no rules checked on pll_ctrl")
    return len(items.findall("item"))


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
        problems = []
        for corner in LIBERTY:
            report = run_sta(corner, results, work)
            text = read_report(report)
            slack[corner] = parse_slack(text, report)
            problems += [f"{report}: {problem}" for problem in setup_problems(text, report)]

        typical_report = run_typical(results, work)
        typical_text = read_report(typical_report)
        problems += [f"{typical_report}: {problem}" for problem in setup_problems(typical_text, typical_report)]
        power = {label: parse_power(typical_text, label, typical_report)
                 for label in ("at the constraint clocks", "in lock")}
        if problems:
            raise SetupError("check_setup: " + "; ".join(problems))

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
        final_counts, flow_setup = count_final(read_report(final_report), final_report)

        drc_log, drc_database = run_drc(results, work)
        filled_drc, failed_rules = count_drc_log(read_report(drc_log), drc_log)
        items = count_drc_items(read_report(drc_database), drc_database)
        if items != filled_drc:
            raise ReportError(f"{drc_database} holds {items} markers against {filled_drc} in {drc_log}")

        metrics = json.loads(read_report(final_metrics))
        try:
            cells = metrics["finish__design__instance__count__stdcell"]
            cell_area = metrics["finish__design__instance__area__stdcell"]
            die_area = metrics["finish__design__die__area"]
        except KeyError as missing:
            raise ReportError(f"{final_metrics}: no {missing}") from None
    except (ReportError, SetupError) as problem:
        print(f"error: {problem}")
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# {final_metrics}: {cells} cells without fill, {cell_area:.0f} um2 of cells, die {die_area:.0f} um2")
    print(f"# {final_report}: worst setup slack {flow_setup} ns over both corners")
    print("# check_setup clean at the slow, fast and typical Liberty")
    print(f"# cpu time {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"# wall time {time.time() - started:.0f} s")

    for corner in LIBERTY:
        setup, hold = slack[corner]
        print(f"# {work / f'sta_{corner}.rpt'}")
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"# {work / f'sta_{corner}.rpt'}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")

    print(f"# {typical_report}, OpenROAD at {TYPICAL_LIBERTY}, clocks of the constraints (div_clk 8.889 ns)")
    print(f"logic_power_uw = {power['at the constraint clocks'] * 1e6:.1f}")
    print(f"# {typical_report}, OpenROAD at {TYPICAL_LIBERTY}, div_clk at 40 ns as in lock")
    print(f"logic_power_lock_uw = {power['in lock'] * 1e6:.1f}")

    final = ", ".join(f"{kind} {count}" for kind, count in final_counts.items())
    rules = ", ".join(f"{rule} {count}" for rule, count in failed_rules.items()) or "no rule failed"
    print(f"# {drc_report} ({drc}), {route_log} antenna check ({antenna}), {unrouted_report} ({unrouted})")
    print(f"# {final_report} ({final})")
    print(f"# {drc_log}, {DRC_DECK} on the filled GDS without density rules ({filled_drc}: {rules})")
    print(f"violations = {drc + antenna + unrouted + sum(final_counts.values()) + filled_drc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
