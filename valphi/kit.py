import os
from pathlib import Path

from .errors import KitError

# KITS THAT VALPHI KNOWS
# Each device names its model library, the section of each corner and the OSDI instance inside the
# kit's subcircuit, which is where ngspice keeps the operating-point values.
KITS = {
    "ihp-sg13g2": {
        "library": "libs.tech/ngspice/models/cornerMOSlv.lib",
        "spiceinit": "libs.tech/ngspice/.spiceinit",
        "corners": {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"},
        "devices": {
            "sg13_lv_nmos": {"polarity": 1, "instance": "nsg13_lv_nmos"},
            "sg13_lv_pmos": {"polarity": -1, "instance": "nsg13_lv_pmos"},
        },
    },
}


class Kit:
    def __init__(self, name, root=None):
        if name not in KITS:
            raise KitError(f"unknown kit {name}; valphi knows {', '.join(sorted(KITS))}")
        self.name = name
        self.facts = KITS[name]
        root = root if root is not None else os.environ.get("PDK_ROOT")
        if not root:
            raise KitError(f"PDK_ROOT is not set, so kit {name} can't be found")
        self.path = Path(root) / name
        if not self.path.is_dir():
            raise KitError(f"kit {name} is not installed under {root}")
        for part in ("library", "spiceinit"):
            if not (self.path / self.facts[part]).is_file():
                raise KitError(f"kit {name} has no {self.facts[part]} under {root}")

    @property
    def library(self):
        return self.path / self.facts["library"]

    @property
    def spiceinit(self):
        return self.path / self.facts["spiceinit"]

    def write_spiceinit(self, folder):
        """The kit's .spiceinit beside a deck, with ngspice held to one thread.

        ngspice 45 evaluates devices in two OpenMP threads unless num_threads says otherwise, and it does not
        read OMP_NUM_THREADS. Runs that share the cores then spin against each other.
        """
        text = self.spiceinit.read_text()
        (Path(folder) / ".spiceinit").write_text(text.rstrip("\n") + "\n\n* ONE THREAD A RUN\nset num_threads=1\n")

    def section(self, corner):
        try:
            return self.facts["corners"][corner]
        except KeyError:
            raise KitError(f"unknown corner {corner} for kit {self.name}; it has {', '.join(self.facts['corners'])}") from None

    def device(self, name):
        try:
            return self.facts["devices"][name]
        except KeyError:
            raise KitError(f"unknown device {name} for kit {self.name}; valphi sweeps {', '.join(self.facts['devices'])}") from None
