import os
from pathlib import Path

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def stdcells():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELLS


class Corner:
    def __init__(self, header, netlist, folder, vdd, name):
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        self.vdd, self.name = float(vdd), name

    @classmethod
    def from_environment(cls, folder=None):
        keys = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
        missing = [key for key in keys if not os.environ.get(key)]
        if missing:
            raise ValueError(f"not run by signoff: {', '.join(missing)} unset")
        folder = folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise ValueError("no run folder")
        return cls(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], folder,
                   os.environ["SIGNOFF_VDD"], os.environ.get("SIGNOFF_CORNER", "?"))

    def preamble(self, title):
        """Title line and the includes of the corner's models, the netlist and the kit's standard cells."""
        return [f"* {title} at {self.name}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                f'.include "{stdcells()}"']

    def with_netlist(self, netlist):
        return Corner(self.header, netlist, self.folder, self.vdd, self.name)
