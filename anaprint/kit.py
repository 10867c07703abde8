"""Process kit data"""

import os
from dataclasses import dataclass, field
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    min_width_um: float
    min_length_um: float


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: str
    devices: dict = field(default_factory=dict)

    @property
    def root(self) -> Path:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError(f"kit {self.name}: PDK_ROOT is not set")
        path = Path(pdk_root) / self.pdk
        if not path.is_dir():
            raise KitError(f"kit {self.name}: {path} is not a folder")
        return path

    @property
    def combined_library(self) -> Path:
        path = self.root / "libs.tech" / "combined" / "sky130.lib.spice"
        if not path.is_file():
            raise KitError(f"kit {self.name}: no combined model library at {path}")
        return path

    def section(self, process: str, mismatch: bool = False) -> str:
        if process not in ("tt", "ss", "ff", "sf", "fs"):
            raise KitError(f"kit {self.name}: no process corner {process!r}")
        return f"{process}_mm" if mismatch else process

    def device(self, role: str) -> Device:
        try:
            return self.devices[role]
        except KeyError:
            raise KitError(f"kit {self.name}: no device for {role!r}") from None


SKY130 = Kit(
    name="sky130",
    pdk="sky130A",
    devices={
        "nfet": Device("sky130_fd_pr__nfet_01v8", 0.42, 0.15),
        "pfet": Device("sky130_fd_pr__pfet_01v8", 0.42, 0.15),
        "load": Device("sky130_fd_pr__res_xhigh_po_0p35", 0.35, 0.50),
    },
)

KITS = {SKY130.name: SKY130}


def get(name: str) -> Kit:
    try:
        return KITS[name]
    except KeyError:
        known = ", ".join(sorted(KITS))
        raise KitError(f"unknown kit {name!r} (known: {known})") from None
