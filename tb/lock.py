import os
from pathlib import Path

import cocotb

from . import sim
from .bench import CTRL, ENABLE, LOCKED, RATIO, Bench, make_plant, result_folder

LOCK_LIMIT = 2000              # reference cycles from the release of reset


@cocotb.test()
async def lock_time(dut):
    """Reset, RATIO, CTRL.enable, then the time to STATUS.locked."""
    params = Path(os.environ["LOCK_PARAMS"])
    ratio = int(os.environ["LOCK_RATIO"])
    bench = Bench(dut, make_plant(params))
    await bench.start()
    await bench.write(RATIO, ratio)
    await bench.write(CTRL, ENABLE)
    locked_at = await bench.until_state(LOCKED, LOCK_LIMIT)
    bench.assert_clean()
    microseconds = bench.microseconds_since_reset(locked_at)
    dut._log.info(f"ratio {ratio}: {bench.visits()}")
    (result_folder() / "lock_time_us").write_text(f"{microseconds!r}\n")


def lock_time_us(params_path, ratio, folder):
    """Time from the release of reset to STATUS.locked, in microseconds, of the RTL around the loop model."""
    params_path = Path(params_path).resolve()
    if not params_path.is_file():
        raise FileNotFoundError(f"no parameter file {params_path}")
    if not 4 <= int(ratio) <= 8:
        raise ValueError(f"ratio {ratio} outside 4 to 8")
    folder = Path(folder).resolve() / f"lock_ratio_{int(ratio)}"
    result = folder / "lock_time_us"
    if result.exists():
        result.unlink()

    build_dir = sim.build(folder)
    tests, failures = sim.run(
        build_dir, folder, "tb.lock", "lock_time",
        {"LOCK_PARAMS": str(params_path), "LOCK_RATIO": str(int(ratio))},
    )
    if failures or not result.exists():
        raise RuntimeError(f"no lock at ratio {ratio} with {params_path}, see {folder / 'sim.log'}")
    return float(result.read_text())
