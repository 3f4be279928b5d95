"""Time of each bench run of a signoff run, from its run folders: CPU time where the command prints it, else wall time."""

import re
import sys
from pathlib import Path


def main(top):
    rows = []
    for folder in sorted(Path(top).glob("spec/*/*/")):
        files = [path for path in folder.rglob("*") if path.is_file()]
        if not files:
            continue
        wall = max(path.stat().st_mtime for path in files) - min(path.stat().st_mtime for path in files)
        log = folder / "command.log"
        cpu = re.search(r"# cpu time (\d+) s", log.read_text()) if log.is_file() else None
        rows.append((folder.parent.name, folder.name, f"{int(cpu.group(1)) / 60:.1f} CPU" if cpu else f"{wall / 60:.2f} wall"))
    print("| Bench | Run | Minutes |")
    print("|---|---|---|")
    for bench, run, minutes in rows:
        print(f"| {bench} | {run} | {minutes} |")


if __name__ == "__main__":
    main(*sys.argv[1:])
