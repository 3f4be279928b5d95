import argparse
import sys

from . import figures, loop
from .params import load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model", description="Loop figures of a parameter file, without the kit.")
    parser.add_argument("params", help="TOML parameter file")
    parser.add_argument("--no-step", action="store_true", help="leave out the edge model's errors after the step")
    parser.add_argument("--icp-scale", type=float, default=1.0, help="pump current as a multiple of the file's")
    args = parser.parse_args(argv)
    try:
        params = load(args.params)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    if not args.icp_scale > 0:
        print("error: --icp-scale must be positive", file=sys.stderr)
        return 2
    params = params.replace(icp_a=params.icp_a * args.icp_scale)
    result, worst = figures.loop_figures(params, errors=not args.no_step)
    print(f"# peaking worst at ratio {worst}")
    result["first_correction_pct"] = loop.first_correction_pct(params, 8, figures.STEP_S)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
