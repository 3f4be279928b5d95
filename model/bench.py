"""Model bench: block decks at the corner, the fitted parameter file, and the loop figures."""

import os
import resource
import sys
from pathlib import Path

from . import extract, linear
from .params import dump

RATIOS = range(4, 9)


def cpu_seconds():
    return sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    if not os.environ.get("SIGNOFF_DIR"):
        raise SystemExit("not run by signoff: SIGNOFF_DIR unset")
    params = extract.parameters(folder)
    path = folder / "model_params.toml"
    dump(params, path, f"Extracted at corner {os.environ.get('SIGNOFF_CORNER', '?')} by the model bench")
    for name, unit, value in params_table(params):
        print(f"# {name} = {value:.6g} {unit}")
    print(f"# cpu time of the extraction {cpu_seconds():.0f} s", flush=True)
    return 0


def params_table(params):
    from .params import FIELDS
    for name in FIELDS:
        yield name, name.rsplit("_", 1)[-1], getattr(params, name)


if __name__ == "__main__":
    sys.exit(main())
