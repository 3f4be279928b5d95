import os
import sys
from pathlib import Path

from model import figures, loop
from model.params import FIELDS, dump
from spice import extract
from spice.ngspice import cpu_seconds
from tb.lock import lock_time_us

UNITS = {"hz": "Hz", "v": "V", "s": "s", "ratio": "", "ohm": "Ohm", "f": "F", "a": "A", "pct": "%", "c": "C"}


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "?")

    # PARAMETERS
    params = extract.parameters(folder, core_step=extract.BENCH_CORE_STEP)
    path = folder / "model_params.toml"
    dump(params, path, f"Extracted by the model bench at corner {corner}")
    for name in FIELDS:
        print(f"# {name} = {getattr(params, name):.6g} {UNITS[name.rsplit('_', 1)[-1]]}".rstrip())
    print(f"# cpu time of the extraction {cpu_seconds():.0f} s", flush=True)

    # LOOP FIGURES
    result, worst = figures.loop_figures(params)
    print(f"# peaking worst at ratio {worst}")
    result["first_correction_pct"] = loop.first_correction_pct(params, 8, figures.STEP_S)

    # LOCK FROM RESET
    locks = {ratio: lock_time_us(path, ratio, folder / "lock") for ratio in figures.RATIOS}
    for ratio, microseconds in locks.items():
        print(f"# lock at ratio {ratio}: {microseconds:.2f} us")
    result["lock_us"] = locks[figures.worst(locks)]

    print(f"# cpu time {cpu_seconds():.0f} s")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
