"""Loop figures of a parameter file, without the kit."""

import argparse
import sys

from . import figures
from .params import load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m model", description=__doc__)
    parser.add_argument("params", help="TOML parameter file")
    parser.add_argument("--no-step", action="store_true", help="skip the edge model's step response")
    args = parser.parse_args(argv)
    try:
        params = load(args.params)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    result, worst = figures.loop_figures(params)
    if not args.no_step:
        figures.step_check(params)
    print(f"# peaking worst at ratio {worst}")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
