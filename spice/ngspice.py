import os
import re
import resource
import subprocess
from pathlib import Path

import numpy as np

FAILURE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|"
                     r"no such command|unable to open|could not find|undefined parameter", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def simulate(deck, folder, name):
    """Run one deck in batch mode in folder and return its log, which ends with its CPU time.

    Any error or a non-zero exit raises. The CPU time is that of this ngspice process alone, so runs may go
    side by side in threads.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    output = folder / f"{name}.out"
    with open(output, "w") as sink:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=sink, stderr=subprocess.STDOUT,
                                   text=True, env=os.environ | {"OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    log = output.read_text(errors="replace") + f"\n# cpu {usage.ru_utime + usage.ru_stime:.1f}\n"
    output.unlink()
    (folder / f"{name}.log").write_text(log)
    if process.returncode != 0 or FAILURE.search(log):
        first = FAILURE.search(log)
        raise SimulationError(f"ngspice failed on {folder / name}.sp: "
                              f"{first.group(0).strip() if first else 'exit code ' + str(process.returncode)}")
    return log


def cpu_seconds():
    """CPU time of this process and the simulations it ran."""
    return sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))


def read_raw(path, plot=None, complex_data=False):
    """Names and data (points by vectors) of a binary raw file with one plot, whose name must hold plot when that is
    given. The data are real, or with complex_data complex, as an AC plot's are; a file of the other kind is
    refused. Vector names may hold spaces."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no raw file")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = blob[:marker].decode(errors="replace")
    fields = dict(re.findall(r"(?m)^(No\. Variables|No\. Points|Flags|Plotname):\s*(.*)$", header))
    if ("complex" in fields.get("Flags", "")) != complex_data:
        raise ValueError(f"{path}: {'real' if complex_data else 'complex'} data")
    if plot is not None and plot not in fields.get("Plotname", ""):
        raise ValueError(f"{path}: the plot is not a {plot}")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: header lacks the counts of variables and points") from None
    listing = header.split("Variables:\n", 1)
    rows = [line.strip("\t").split("\t") for line in listing[1].strip("\n").split("\n")] if len(listing) == 2 else []
    if len(rows) != count or any(len(row) < 3 or row[0] != str(index) for index, row in enumerate(rows)):
        raise ValueError(f"{path}: the variable list does not hold {count} entries")
    body = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    parts = 2 if complex_data else 1
    if body.size != parts * count * points or points < 2:
        raise ValueError(f"{path}: {body.size} values where {parts} x {count} x {points} were announced")
    if complex_data:
        pairs = body.reshape(points, count, 2)
        data = pairs[:, :, 0] + 1j * pairs[:, :, 1]
    else:
        data = body.reshape(points, count)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0].real) <= 0):
        raise ValueError(f"{path}: non-finite values or a time or frequency axis that does not increase")
    return [row[1].lower() for row in rows], data


def column(names, data, name):
    for key in (name, f"v({name})", f"i({name})", f"{name}#branch"):
        if key in names:
            return data[:, names.index(key)]
    raise ValueError(f"the run wrote no vector {name}")


def seconds_of(log):
    """CPU time of one run, from the last line that simulate adds to its log."""
    found = re.search(r"^# cpu ([0-9.]+)", log, re.M)
    if not found:
        raise ValueError("the run's log holds no CPU time")
    return float(found.group(1))


def read_nodes(path):
    """Node voltages {node: volts} that wrnodev wrote, and the time they were taken at (None where the file does not
    say)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no state file")
    text = path.read_text()
    taken = re.search(r"(?m)^\* Recorded at simulation time: (\S+)$", text)
    state = {}
    for line in text.splitlines():
        found = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", line.strip())
        if found:
            state[found.group(1)] = float(found.group(2))
    return state, float(taken.group(1)) if taken else None
