import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "pll_ctrl"
TIMESCALE = ("1ps", "1ps")


def build(folder, sources=RTL):
    """Compile the RTL for Icarus once into folder/sim_build."""
    if not sources:
        raise FileNotFoundError("no SystemVerilog to build")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    runner = get_runner("icarus")
    runner.build(
        sources=sources,
        hdl_toplevel=TOP,
        build_dir=folder / "sim_build",
        timescale=TIMESCALE,
        always=True,
        log_file=folder / "build.log",
    )
    return folder / "sim_build"


def run(build_dir, folder, module, testcase, environment=None):
    """Run one cocotb test in its own folder and return (tests, failures) from its results file."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    if results.exists():
        results.unlink()
    extra = {"LOGIC_RESULT_DIR": str(folder)}
    extra.update(environment or {})

    # The runner hands its own sys.path to the simulator as PYTHONPATH.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    runner = get_runner("icarus")
    try:
        runner.test(
            test_module=module,
            hdl_toplevel=TOP,
            hdl_toplevel_lang="verilog",
            testcase=testcase,
            build_dir=build_dir,
            test_dir=folder,
            results_xml=str(results),
            extra_env=extra,
            timescale=TIMESCALE,
            log_file=folder / "sim.log",
            seed=1,
        )
    except SystemExit as stop:
        raise RuntimeError(f"{testcase}: the simulation exited with {stop.code}, see {folder / 'sim.log'}") from None
    return read_results(results, testcase)


def read_results(path, testcase):
    if not Path(path).exists():
        raise RuntimeError(f"{testcase}: no results file {path}")
    root = ElementTree.parse(path).getroot()
    cases = [case for case in root.iter("testcase") if case.get("name", "").split("/")[-1] == testcase]
    if len(cases) != 1:
        raise RuntimeError(f"{testcase}: {len(cases)} results in {path}")
    failed = any(case.find(tag) is not None for case in cases for tag in ("failure", "error", "skipped"))
    return 1, int(failed)
