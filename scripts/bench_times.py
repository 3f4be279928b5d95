import re
import sys
from pathlib import Path

COMMAND_CPU = re.compile(r"^# cpu time (\d+) s$", re.M)
DECK_CPU = re.compile(r"^Total analysis time \(seconds\) = ([0-9.]+)$", re.M)


def minutes(folder):
    """CPU minutes that a command prints, else ngspice's analysis time, else the wall time of the folder."""
    log = folder / "command.log"
    if log.is_file():
        found = COMMAND_CPU.findall(log.read_text(errors="replace"))
        if found:
            return int(found[-1]) / 60, "CPU"
    log = folder / "run.log"
    if log.is_file():
        found = DECK_CPU.findall(log.read_text(errors="replace"))
        if found:
            return sum(float(value) for value in found) / 60, "CPU"
    stamps = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    if not stamps:
        raise SystemExit(f"{folder}: empty run folder")
    return (max(stamps) - min(stamps)) / 60, "wall"


def runs(top):
    """(bench or fault, run, minutes, kind) for every run folder under a signoff run."""
    found = []
    for folder in sorted(top.glob("spec/*/*/")):
        found.append((folder.parent.name, folder.name, *minutes(folder)))
    for fault in sorted(top.glob("faults/*/")):
        folders = sorted(fault.glob("run/spec/*/*/"))
        if not folders and not (fault / "run.log").is_file():
            raise SystemExit(f"{fault}: no run folders and no log")
        if not folders:
            found.append((f"fault {fault.name}", "no simulation", 0.0, "CPU"))
        for folder in folders:
            found.append((f"fault {fault.name}", f"{folder.parent.name} {folder.name}", *minutes(folder)))
    if not found:
        raise SystemExit(f"{top}: no run folders")
    return found


def main(top):
    found = runs(Path(top))
    groups = {}
    for name, run, value, kind in found:
        total, count, kinds = groups.get(name, (0.0, 0, set()))
        groups[name] = (total + value, count + 1, kinds | {kind})
    print("| Bench or fault | Runs | Minutes |")
    print("|---|---|---|")
    for name, (total, count, kinds) in groups.items():
        print(f"| {name} | {count} | {total:.1f} {' and '.join(sorted(kinds))} |")
    wall = sum(value for _, _, value, kind in found if kind == "wall")
    total = sum(value for _, _, value, _ in found)
    print()
    print(f"Total: {total:.0f} CPU minutes ({wall:.1f} of them wall time of runs that print no CPU time)")


if __name__ == "__main__":
    main(*sys.argv[1:])
