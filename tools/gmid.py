#!/usr/bin/env python3
import argparse
import csv
import os
import pathlib
import subprocess
import sys

import numpy as np

LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
UNIT_CURRENT = 0.25e-6
DIFFUSION_END = 0.29  # um of source or drain beyond the gate

# DEVICES AND CORNERS
DEVICES = {
    "nmos_unit": ("nfet_01v8", 2.0, 12.0),
    "pmos_unit": ("pfet_01v8", 1.5, 6.0),
    "pmos_cascode": ("pfet_01v8", 1.5, 1.5),
}
CORNERS = {
    "tt": ("tt", 27.0),
    "slow_cold": ("ss", -20.0),
    "fast_hot": ("ff", 105.0),
}
COLUMNS = ("vgs", "id", "gm", "gm_id", "gds", "cgg")  # V, A, S, 1/V, S, F

# Source and bulk sit at ground for both types, so a PMOS is swept with
# negative gate and drain voltages. The tables hold magnitudes.
DECK = """\
* gm/ID sweep of {device} at {corner}
.lib {library} {process}
.temp {temp}
vd d 0 {vds}
vg g 0 0
xm d g 0 0 sky130_fd_pr__{model} w={width} l={length} ad={area} as={area} pd={perimeter} ps={perimeter}
.control
set num_threads=1
save {saves}
dc vg 0 {stop} {step}
set wr_singlescale
set wr_vecnames
wrdata {output} {saves}
.endc
.end
"""


def deck(device, corner, output, vds=0.6, stop=1.8, step=0.005):
    model, width, length = DEVICES[device]
    process, temp = CORNERS[corner]
    sign = -1 if model.startswith("pfet") else 1
    parameter = f"@m.xm.msky130_fd_pr__{model}"
    return DECK.format(
        device=device,
        corner=corner,
        library=pathlib.Path(os.environ["PDK_ROOT"]) / LIBRARY,
        process=process,
        temp=temp,
        vds=sign * vds,
        model=model,
        width=width,
        length=length,
        area=f"{width * DIFFUSION_END:.4g}",
        perimeter=f"{2 * (width + DIFFUSION_END):.4g}",
        saves=" ".join(f"{parameter}[{name}]" for name in ("id", "gm", "gds", "cgg")),
        stop=sign * stop,
        step=sign * step,
        output=output,
    )


def sweep(device, corner, folder, vds):
    work = folder / "work"
    work.mkdir(parents=True, exist_ok=True)
    name = f"{device}_{corner}"
    (work / f"{name}.sp").write_text(deck(device, corner, f"{name}.txt", vds))
    (work / f"{name}.txt").unlink(missing_ok=True)
    with open(work / f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}, see {work / name}.log")
    if not (work / f"{name}.txt").is_file():
        raise RuntimeError(f"ngspice wrote no data for {name}, see {work / name}.log")

    data = np.loadtxt(work / f"{name}.txt", skiprows=1, ndmin=2)
    if data.shape[0] == 0 or data.shape[1] != 5 or not np.isfinite(data).all():
        raise RuntimeError(f"the sweep of {name} is empty or incomplete")
    vgs, current, gm, gds, cgg = np.abs(data.T)
    table = np.column_stack((vgs, current, gm, gm / current, gds, cgg))

    path = folder / f"{name}.csv"
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        writer.writerows([f"{value:.6g}" for value in row] for row in table)
    return path


# LOOKUP
def load(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or tuple(rows[0]) != COLUMNS:
        raise ValueError(f"{path} is not a gm/ID table")
    data = np.array(rows[1:], float)
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def lookup(table, id=None, column="gm_id", vgs=None):
    """Interpolate a column of a table (a loaded table or a CSV path) at a drain current in A or a gate voltage.

    Current is interpolated on a log scale over the part of the sweep where
    it rises steadily.
    """
    if not isinstance(table, dict):
        table = load(table)
    if (id is None) == (vgs is None):
        raise ValueError("give exactly one of id and vgs")
    if vgs is not None:
        return float(np.interp(vgs, table["vgs"], table[column]))

    current = table["id"]
    falling = np.flatnonzero(np.diff(current) <= 0)
    first = falling[-1] + 1 if falling.size else 0
    current, values = current[first:], table[column][first:]
    if not current[0] <= id <= current[-1]:
        raise ValueError(f"{id:.3g} A is outside the table ({current[0]:.3g} to {current[-1]:.3g} A)")
    return float(np.interp(np.log(id), np.log(current), values))


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID tables of the unit devices at every corner.")
    parser.add_argument("folder", type=pathlib.Path, help="output folder, for example build/gmid")
    parser.add_argument("--vds", type=float, default=0.6, help="drain-source voltage magnitude in V")
    arguments = parser.parse_args(argv)
    if "PDK_ROOT" not in os.environ:
        print("gmid: PDK_ROOT is not set", file=sys.stderr)
        return 1

    arguments.folder.mkdir(parents=True, exist_ok=True)
    try:
        for device in DEVICES:
            for corner in CORNERS:
                table = load(sweep(device, corner, arguments.folder, arguments.vds))
                prefix = f"{device}_{corner}"
                print(f"{prefix}_vgs_at_unit = {lookup(table, id=UNIT_CURRENT, column='vgs'):.4f}")
                print(f"{prefix}_gm_id_at_unit = {lookup(table, id=UNIT_CURRENT):.2f}")
    except (RuntimeError, ValueError) as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
