from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

from .tables import FLOOR_ID_W  # noqa: E402

CHARTS = [
    ("gm_id", "id_w", "gm_id", "ID/W (A/m)", "gm/ID (S/A)", True),
    ("ft", "gm_id", "ft", "gm/ID (S/A)", "fT (GHz)", False),
    ("gain", "gm_id", "gm_gds", "gm/ID (S/A)", "gm/gds", False),
]


def draw(tables, folder, corner="tt", temp=27, vds=0.6):
    """Charts of every device at one corner, temperature and VDS, one curve a length; returns the files written."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    row = int(numpy.argmin(numpy.abs(tables.grid.vds - vds)))
    for device in tables.grid.devices:
        for name, x_name, y_name, x_label, y_label, logarithmic in CHARTS:
            figure, axes = plt.subplots(figsize=(6.4, 4.4))
            for length in tables.grid.lengths:
                sheet = tables.sheet(device, corner, temp, length)
                kept = sheet.data["id_w"][row] >= FLOOR_ID_W
                x, y = sheet.data[x_name][row][kept], sheet.data[y_name][row][kept]
                if y_name == "ft":
                    y = y / 1e9
                axes.plot(x, y, label=f"{length * 1e6:g} um")
            if logarithmic:
                axes.set_xscale("log")
            axes.set_xlabel(x_label)
            axes.set_ylabel(y_label)
            axes.set_title(f"{device}, {corner}, {temp:g} C, VDS = {tables.grid.vds[row]:g} V")
            axes.grid(True, which="both", alpha=0.3)
            axes.legend(title="L", fontsize="small")
            figure.tight_layout()
            path = folder / f"{device}_{name}_{corner}_{temp:g}C.png"
            figure.savefig(path, dpi=100)
            plt.close(figure)
            written.append(path)
    return written
