# ----------------------------------------------------------------------------
# tables.py: gm/ID tables from the tool's own DC sweeps
# ----------------------------------------------------------------------------

import json
import sys
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import RegularGridInterpolator

from woolly_cells import BUILD, DesignError
from woolly_cells import spice

FOLDER = BUILD / "tables"

# ---- grid ------------------------------------------------------------------

LENGTHS    = (0.15, 0.25, 0.5, 1.0, 2.0, 4.0)
WIDTH      = 1.0
VGS_STOP   = 2.0
VGS_STEP   = 0.02
VDS_STOP   = 2.0
VDS_STEP   = 0.05
VSB_STOP   = 1.5
VSB_STEP   = 0.1
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "vth", "vdsat")
DERIVED    = ("ft",)

# Currents and conductances change by decades below threshold, so they are interpolated as
# asinh(value / FLOOR): logarithmic above the floor, linear through the zero at VDS = 0.
EXPONENTIAL = ("id", "gm", "gds", "gmbs")
FLOOR       = 1e-15
DEVICES    = {"nfet_01v8": ("sky130_fd_pr__nfet_01v8", 1), "pfet_01v8": ("sky130_fd_pr__pfet_01v8", -1)}


class OffGrid(DesignError):
    """A look-up outside the swept grid, which is never extrapolated."""


def axis(stop, step):
    return np.round(np.arange(0.0, stop + step / 2, step), 6)


# ---- sweeps ----------------------------------------------------------------

def deck(device, corner):
    model, polarity = DEVICES[device]
    return spice.render("gmid_sweep.sp.j2", header=spice.header(corner), model=model, polarity=polarity,
                        lengths=LENGTHS, width=WIDTH, vsb_values=list(axis(VSB_STOP, VSB_STEP)), quantities=QUANTITIES,
                        vgs_stop=VGS_STOP, vgs_step=VGS_STEP, vds_stop=VDS_STOP, vds_step=VDS_STEP)


def assemble(result, device, corner):
    """Stack the sweep files into arrays indexed [length, vsb, vds, vgs]."""
    vgs, vds, vsb = axis(VGS_STOP, VGS_STEP), axis(VDS_STOP, VDS_STEP), axis(VSB_STOP, VSB_STEP)
    arrays = {name: np.empty((len(LENGTHS), len(vsb), len(vds), len(vgs))) for name in QUANTITIES}
    for index_vsb in range(len(vsb)):
        data = result.data(f"sweep_{index_vsb}.txt")
        for index_length in range(len(LENGTHS)):
            for name in QUANTITIES:
                column = data.get(f"{name}_{index_length + 1}")
                if column is None or column.size != vgs.size * vds.size:
                    raise spice.SimulationError(f"sweep {index_vsb} of {device} at {corner.name} lacks {name}")
                arrays[name][index_length, index_vsb] = column.reshape(len(vds), len(vgs)) / (
                    WIDTH if name in ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd") else 1.0)
    arrays.update(derive(arrays))
    return Table(device, corner.name, corner.temp, np.array(LENGTHS), vsb, vds, vgs, arrays)


def derive(arrays):
    """Transit frequency gm / (2 pi cgg), zero where the gate holds no charge."""
    cgg = arrays["cgg"]
    with np.errstate(divide="ignore", invalid="ignore"):
        ft = np.where(cgg > 0, arrays["gm"] / (2 * np.pi * cgg), 0.0)
    return {"ft": ft}


def build(devices=tuple(DEVICES), corner_names=None, folder=FOLDER):
    """One ngspice run per device type and corner, side by side."""
    chosen = [each for each in spice.corners() if corner_names is None or each.name in corner_names]
    plan = [(device, each) for device in devices for each in chosen]
    jobs = [(deck(device, each), spice.RUNS / "tables" / f"{device}_{each.name}", ["sweeps"]) for device, each in plan]
    results = spice.run_many(jobs)
    paths = []
    for (device, each), result in zip(plan, results):
        paths.append(assemble(result, device, each).save(Path(folder) / f"{device}_{each.name}.npz"))
    return paths


# ---- look-up ---------------------------------------------------------------

@dataclass
class Table:
    device:  str
    corner:  str
    temp:    float
    lengths: np.ndarray
    vsb:     np.ndarray
    vds:     np.ndarray
    vgs:     np.ndarray
    arrays:  dict

    def save(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        meta = json.dumps({"device": self.device, "corner": self.corner, "temp": self.temp, "width": WIDTH})
        np.savez_compressed(path, meta=np.array(meta), lengths=self.lengths, vsb=self.vsb, vds=self.vds,
                            vgs=self.vgs, **{f"q_{name}": value for name, value in self.arrays.items()})
        return path

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise DesignError(f"no gm/ID table at {path}; run make tables")
        try:
            with np.load(path) as data:
                meta = json.loads(str(data["meta"]))
                arrays = {name: data[f"q_{name}"] for name in QUANTITIES + DERIVED}
                table = cls(meta["device"], meta["corner"], meta["temp"], data["lengths"], data["vsb"],
                            data["vds"], data["vgs"], arrays)
        except (KeyError, ValueError, OSError, EOFError, zipfile.BadZipFile) as error:
            raise DesignError(f"gm/ID table {path} can't be read: {error}") from error
        shape = (len(table.lengths), len(table.vsb), len(table.vds), len(table.vgs))
        if any(value.shape != shape for value in table.arrays.values()):
            raise DesignError(f"gm/ID table {path} has arrays of the wrong shape")
        return table

    def _length_index(self, length):
        found = np.flatnonzero(np.isclose(self.lengths, length, atol=1e-6))
        if found.size == 0:
            raise OffGrid(f"L = {length} um is not a swept length of {self.device} (swept: {list(self.lengths)})")
        return int(found[0])

    def _check(self, vgs, vds, vsb):
        for name, value, grid in (("VGS", vgs, self.vgs), ("VDS", vds, self.vds), ("VSB", vsb, self.vsb)):
            low, high = grid[0], grid[-1]
            if np.any(np.asarray(value) < low - 1e-9) or np.any(np.asarray(value) > high + 1e-9):
                raise OffGrid(f"{name} = {value} V is off the {self.device} {self.corner} grid ({low} to {high} V)")

    def _interpolator(self, quantity, index):
        cache = self.__dict__.setdefault("_interpolators", {})
        if (quantity, index) not in cache:
            grid = self.arrays[quantity][index]
            if quantity in EXPONENTIAL:
                grid = np.arcsinh(grid / FLOOR)
            cache[(quantity, index)] = RegularGridInterpolator((self.vsb, self.vds, self.vgs), grid, bounds_error=True)
        return cache[(quantity, index)]

    def lookup(self, quantity, length, vgs, vds, vsb=0.0):
        """A quantity per um of width (currents, conductances, capacitances) or in volts."""
        if quantity not in self.arrays:
            raise DesignError(f"the tables hold no {quantity}")
        self._check(vgs, vds, vsb)
        interpolate = self._interpolator(quantity, self._length_index(length))

        # A point that rounding put a hair past an edge sits on the edge
        points = np.broadcast_arrays(*(np.clip(np.asarray(value, float), grid_axis[0], grid_axis[-1])
                                       for value, grid_axis in ((vsb, self.vsb), (vds, self.vds), (vgs, self.vgs))))
        value = interpolate(np.stack(points, axis=-1))
        if quantity in EXPONENTIAL:
            value = np.sinh(value) * FLOOR
        return value.item() if value.size == 1 else value

    def gm_id(self, length, vgs, vds, vsb=0.0):
        return self.lookup("gm", length, vgs, vds, vsb) / self.lookup("id", length, vgs, vds, vsb)

    def vgs_for(self, quantity, target, length, vds, vsb=0.0):
        """The VGS at which a quantity that rises with VGS reaches its target."""
        values = np.asarray(self.lookup(quantity, length, self.vgs, vds, vsb))
        if not np.all(np.diff(values) > 0):
            raise DesignError(f"{quantity} does not rise with VGS at L = {length}, VDS = {vds}, VSB = {vsb}")
        if target < values[0] or target > values[-1]:
            raise OffGrid(f"{quantity} = {target} is not reached on the VGS grid at L = {length}")
        if quantity in EXPONENTIAL:
            return float(np.interp(np.arcsinh(target / FLOOR), np.arcsinh(values / FLOOR), self.vgs))
        return float(np.interp(target, values, self.vgs))


def load(device, corner_name, folder=FOLDER):
    return Table.load(Path(folder) / f"{device}_{corner_name}.npz")


def ensure(devices=tuple(DEVICES), folder=FOLDER):
    """Build the tables that are missing."""
    names = [each.name for each in spice.corners()]
    missing = [name for device in devices for name in names if not (Path(folder) / f"{device}_{name}.npz").is_file()]
    if missing:
        build(devices, sorted(set(missing)), folder)
    return {(device, name): load(device, name, folder) for device in devices for name in names}


if __name__ == "__main__":
    for path in build(corner_names=sys.argv[1:] or None):
        print(path)
