import dataclasses
import math
import tomllib
from pathlib import Path


@dataclasses.dataclass(frozen=True)
class Params:
    # SUPPLY AND REFERENCE
    f_ref_hz: float
    vdd_v: float

    # OSCILLATOR
    rc_band0_s: float           # branch R times C at code 0
    rc_unit_s: float            # branch R times one bank unit
    r_over_r1_ratio: float      # branch R over R1, which loads the active branch
    tau1_s: float               # integrator R1*C1
    vref_gain_ratio: float      # branch mean held at vref_offset_v + vref_gain_ratio*vref
    vref_offset_v: float
    td_comparator_s: float      # trip to latch flip, cancelled by vc
    td_ramp_s: float            # latch flip to charging, not cancelled
    vc_min_v: float
    vc_max_v: float
    start_s: float              # en rising to the first half-period

    # PUMP AND PFD
    icp_a: float
    icp_mismatch_pct: float     # down less up, share of icp_a
    pfd_gain_ratio: float
    pfd_reset_s: float
    pump_offset_c: float        # net charge into vref per cycle at zero error

    # FILTER AND PRESET
    rz_ohm: float
    cz_f: float
    cp_f: float
    preset_v: float
    preset_ohm: float

    # DIVIDER
    div_delay_s: float

    @property
    def icp_up_a(self):
        return self.icp_a * (1 - self.icp_mismatch_pct / 200)

    @property
    def icp_down_a(self):
        return self.icp_a * (1 + self.icp_mismatch_pct / 200)

    def rc_s(self, band):
        return self.rc_band0_s + band * self.rc_unit_s

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


FIELDS = [field.name for field in dataclasses.fields(Params)]
SIGNED = {"icp_mismatch_pct", "pump_offset_c", "vref_offset_v"}


def check(values, source="parameters"):
    """A Params from a mapping of every key to a finite number, positive unless signed."""
    missing = [name for name in FIELDS if name not in values]
    unknown = [name for name in values if name not in FIELDS]
    if missing:
        raise ValueError(f"{source}: missing {', '.join(missing)}")
    if unknown:
        raise ValueError(f"{source}: unknown keys {', '.join(unknown)}")
    numbers = {}
    for name in FIELDS:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{source}: {name} = {value!r} is not a finite number")
        if name not in SIGNED and value <= 0:
            raise ValueError(f"{source}: {name} = {value!r} must be positive")
        numbers[name] = float(value)
    if numbers["vc_min_v"] >= numbers["vc_max_v"]:
        raise ValueError(f"{source}: vc_min_v is not below vc_max_v")
    return Params(**numbers)


def load(path):
    path = Path(path)
    try:
        values = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    return check(values, str(path))


def dump(params, path, comment=""):
    lines = [f"# {line}" for line in comment.splitlines()]
    lines += [f"{name} = {float(getattr(params, name))!r}" for name in FIELDS]
    Path(path).write_text("\n".join(lines) + "\n")
