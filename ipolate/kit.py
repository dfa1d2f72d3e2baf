import os
import re
from dataclasses import dataclass
from pathlib import Path

KITS = {"sky130hd": ("sky130A", "sky130_fd_sc_hd")}
CORNER_NAME = re.compile(r"(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)")


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature: float
    voltage: float

    @classmethod
    def from_name(cls, name):
        match = CORNER_NAME.fullmatch(name)
        if not match:
            raise KitError(f"corner name {name!r} is not of the form tt_025C_1v80 (process tt, ss, ff, sf or fs, "
                           "then temperature and supply)")
        process, minus, degrees, volts, decimals = match.groups()
        temperature = -float(degrees) if minus else float(degrees)
        return cls(name, process, temperature, float(f"{volts}.{decimals}"))


class Kit:
    def __init__(self, name="sky130hd", pdk_root=None):
        if name not in KITS:
            raise KitError(f"unknown kit {name!r}; known: {', '.join(sorted(KITS))}")
        root = pdk_root or os.environ.get("PDK_ROOT")
        if not root:
            raise KitError("PDK_ROOT is not set")
        self.name = name
        self.pdk, self.library = KITS[name]
        self.root = Path(root) / self.pdk
        if not self.root.is_dir():
            raise KitError(f"kit folder {self.root} does not exist")

    def _existing(self, path, what):
        if not path.is_file():
            raise KitError(f"{what} not found: {path}")
        return path

    # The name is checked first, so that a garbled corner is refused as one, not as a missing file
    def liberty(self, corner):
        Corner.from_name(corner)
        path = self.root / "libs.ref" / self.library / "lib" / f"{self.library}__{corner}.lib"
        return self._existing(path, f"kit Liberty for corner {corner}")

    def layout(self, cell):
        return self._existing(self.root / "libs.ref" / self.library / "mag" / f"{cell}.mag", "layout")

    def models(self):
        return self._existing(self.root / "libs.tech" / "combined" / "sky130.lib.spice", "device models")

    def magicrc(self):
        return self._existing(self.root / "libs.tech" / "magic" / f"{self.pdk}.magicrc", "Magic startup file")

    def full_name(self, cell):
        return cell if cell.startswith(self.library + "__") else f"{self.library}__{cell}"
