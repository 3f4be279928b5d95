import re

# SOURCES
# Each device goes to the first source whose pattern matches its instance path.
CORE_SOURCES = [
    ("branch rppd", r"\.xosc\.xbranch_[ab]\.xr\."),
    ("branch PMOS switch", r"\.xosc\.xbranch_[ab]\.xps\."),
    ("branch reset, bank and drivers", r"\.xosc\.xbranch_[ab]\."),
    ("R1", r"\.xosc\.xr1\."),
    ("integrator OTA", r"\.xosc\.xota\."),
    ("comparator kickback", r"\.xosc\.xcomp_[ab]\."),
    ("output select", r"\.xosc\.xtg_[ab]\."),
    ("bias", r"\.xbias\.|\.xosc\.xd(iode|foot)\."),
    ("other core devices", r"."),
]
FILTER_SOURCES = [
    ("Rz", r"\.xfilter\."),
    ("pump", r"."),
]


def source_of(device, table):
    for name, pattern in table:
        if re.search(pattern, device):
            return name
    raise ValueError(f"device {device} belongs to no source")


def source_names(devices, table):
    return [source_of(device, table) for device in devices]
