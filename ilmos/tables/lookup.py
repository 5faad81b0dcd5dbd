import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import barycentric_interpolate
from scipy.optimize import brentq

from ilmos import spice
from ilmos.tables import sweep
from ilmos.tables.sweep import derive

DEFAULT = Path(__file__).resolve().parents[2] / "build" / "tables"
TOLERANCE = 1e-9
# below this the pMOS drain current is gate tunnelling at -40 C and gm/ID means nothing
ID_FLOOR = 1e-12            # A/um
DERIVED = ("gm_id", "gm_gds", "ft")
INTERPOLATED = tuple(name for name in sweep.COLUMNS if name not in sweep.KEYS + DERIVED)


class OutsideGrid(ValueError):
    pass


@dataclass(frozen=True)
class Pick:
    corner: str
    temperature: int
    value: float


def stencil(grid, x, name):
    """The four grid points around x (all of them if fewer), for cubic interpolation."""
    grid = np.asarray(grid, dtype=float)
    if not math.isfinite(x) or x < grid[0] - TOLERANCE or x > grid[-1] + TOLERANCE:
        raise OutsideGrid(f"{name} = {x:g} is outside the grid [{grid[0]:g}, {grid[-1]:g}]")
    x = min(max(x, grid[0]), grid[-1])
    count = len(grid)
    if count <= 4:
        return slice(0, count), x
    interval = min(max(int(np.searchsorted(grid, x, side="right")) - 1, 0), count - 2)
    start = min(max(interval - 1, 0), count - 4)
    return slice(start, start + 4), x


def along(grid, block, x, axis, name):
    span, x = stencil(grid, x, name)
    points = np.asarray(grid, dtype=float)[span]
    local = np.take(block, range(span.start, span.stop), axis=axis)
    exact = np.flatnonzero(np.abs(points - x) <= TOLERANCE)
    if exact.size:
        return np.take(local, exact[0], axis=axis)
    # a fixed rng keeps scipy from shuffling the points, which changes the last digit
    return barycentric_interpolate(points, local, x, axis=axis, rng=0)


def forward(data, column):
    """Columns as they are interpolated: log I_D, log g_ds, g_m/I_D and g_mb/I_D."""
    current = data[..., column["id"]]
    if not np.all(current > 0) or not np.all(data[..., column["gds"]] > 0):
        raise sweep.TableError("I_D and g_ds must be positive everywhere in a table")
    data = data.copy()
    data[..., column["gm"]] /= current
    data[..., column["gmb"]] /= current
    data[..., column["id"]] = np.log(current)
    data[..., column["gds"]] = np.log(data[..., column["gds"]])
    return data


def backward(values, column):
    values = np.array(values, dtype=float)
    current = np.exp(values[..., column["id"]])
    values[..., column["id"]] = current
    values[..., column["gds"]] = np.exp(values[..., column["gds"]])
    values[..., column["gm"]] *= current
    values[..., column["gmb"]] *= current
    return values


class Cube:
    """One table arranged on its grid: L, V_SB, V_DS, V_GS and the interpolated columns.

    Each axis is interpolated by the cubic through its four nearest grid points,
    L on a log scale. I_D and g_ds are interpolated as logarithms and g_m and g_mb
    as ratios to I_D, because in weak inversion they are exponential in V_SB and
    V_GS.
    """

    def __init__(self, table, grid, name):
        self.name = name
        self.l_um = np.array(grid["l_um"], dtype=float)
        self.v_sb = np.array(grid["v_sb"], dtype=float)
        self.v_ds = sweep.Sweep(**grid["v_ds"]).values
        self.v_gs = sweep.Sweep(**grid["v_gs"]).values
        shape = (len(self.l_um), len(self.v_sb), len(self.v_ds), len(self.v_gs))
        if list(table.columns) != list(sweep.COLUMNS):
            raise sweep.TableError(f"{name}: columns differ from the table format")
        if len(table) != int(np.prod(shape)):
            raise sweep.TableError(f"{name}: {len(table)} rows where the grid has {np.prod(shape)}")
        keys = np.meshgrid(self.l_um, self.v_sb, self.v_ds, self.v_gs, indexing="ij")
        for column, expected in zip(sweep.KEYS, keys):
            if np.max(np.abs(table[column].to_numpy() - expected.ravel())) > TOLERANCE:
                raise sweep.TableError(f"{name}: column {column} is not in grid order")
        data = table[list(INTERPOLATED)].to_numpy(dtype=float)
        if not np.all(np.isfinite(data)):
            raise sweep.TableError(f"{name}: non-finite values")
        self.column = {name: index for index, name in enumerate(INTERPOLATED)}
        try:
            self.data = forward(data.reshape(shape + (len(INTERPOLATED),)), self.column)
        except sweep.TableError as exc:
            raise sweep.TableError(f"{name}: {exc}") from None
        self.log_l = np.log(self.l_um)

    def curve(self, l_um, v_sb, v_ds):
        """Every interpolated column, in interpolation form, against the V_GS grid."""
        if not self.l_um[0] - TOLERANCE <= l_um <= self.l_um[-1] + TOLERANCE:
            raise OutsideGrid(f"L = {l_um:g} um is outside the grid [{self.l_um[0]:g}, {self.l_um[-1]:g}]")
        log_l = float(np.clip(math.log(l_um), self.log_l[0], self.log_l[-1]))
        exact = np.flatnonzero(np.abs(self.l_um - l_um) <= TOLERANCE)
        if exact.size:
            log_l = float(self.log_l[exact[0]])
        block = along(self.log_l, self.data, log_l, 0, "L")
        block = along(self.v_sb, block, v_sb, 0, "V_SB")
        return along(self.v_ds, block, v_ds, 0, "V_DS")

    def along_gate(self, curve, v_gs):
        """The columns at one V_GS, back in table form."""
        return backward(along(self.v_gs, curve, v_gs, 0, "V_GS"), self.column)


class Tables:
    """The gm/ID and capacitance tables of one build, read through build/tables/index.json."""

    def __init__(self, folder=DEFAULT):
        self.folder = Path(folder)
        index = self.folder / "index.json"
        if not index.is_file():
            raise sweep.TableError(f"no table index at {index}; run 'make tables'")
        try:
            self.index = json.loads(index.read_text())
            self.grid = self.index["grid"]
            entries = self.index["tables"]
            kit = self.index["kit"]
        except (ValueError, KeyError) as exc:
            raise sweep.TableError(f"{index}: unreadable index ({exc})") from exc
        if kit != spice.KIT:
            raise sweep.TableError(f"{index}: tables of kit {kit!r}, not {spice.KIT}")
        self.entries = {(entry["device"], entry["corner"], int(entry["temperature"])): entry
                        for entry in entries}
        self._cubes = {}

    def entry(self, device, corner, temperature):
        if device not in sweep.DEVICES:
            raise sweep.TableError(f"unknown device {device!r}; the tables hold "
                                   f"{', '.join(sweep.DEVICES)}")
        corners = sorted({key[1] for key in self.entries})
        if corner not in corners:
            raise sweep.TableError(f"unknown corner {corner!r}; the tables hold {', '.join(corners)}")
        key = (device, corner, temperature)
        if key not in self.entries:
            temperatures = sorted({key[2] for key in self.entries})
            raise OutsideGrid(f"temperature {temperature} C is not one of the tables' "
                              f"{temperatures}; temperature is never interpolated")
        return self.entries[key]

    def table(self, device, corner, temperature):
        entry = self.entry(device, corner, temperature)
        path = self.folder / entry["file"]
        if not path.is_file():
            raise sweep.TableError(f"table missing: {path}")
        if spice.sha256(path) != entry["sha256"]:
            raise sweep.TableError(f"{path}: contents differ from the index")
        return pd.read_pickle(path)

    def cube(self, device, corner, temperature):
        key = (device, corner, temperature)
        if key not in self._cubes:
            table = self.table(device, corner, temperature)
            self._cubes[key] = Cube(table, self.grid, sweep.table_name(*key))
        return self._cubes[key]

    def at(self, device, corner, temperature, l_um, v_ds, v_sb, v_gs=None, gm_id=None):
        """All quantities at one bias, per um of width, from V_GS or from gm/ID.

        From gm/ID the strong-inversion side of the gm/ID peak is taken. A point
        outside the grid raises OutsideGrid.
        """
        if (v_gs is None) == (gm_id is None):
            raise ValueError("give exactly one of v_gs and gm_id")
        cube = self.cube(device, corner, temperature)
        curve = cube.curve(l_um, v_sb, v_ds)
        if v_gs is None:
            v_gs = self.gate_for(cube, curve, gm_id)
        values = dict(zip(INTERPOLATED, cube.along_gate(curve, v_gs)))
        values.update(l_um=l_um, v_sb=v_sb, v_ds=v_ds, v_gs=v_gs)
        return derive(values)

    def gate_for(self, cube, curve, target):
        column = cube.column
        current = np.exp(curve[:, column["id"]])
        ratio = np.where(current >= ID_FLOOR, curve[:, column["gm"]], np.nan)
        if np.all(np.isnan(ratio)):
            raise OutsideGrid("the drain current stays below the gm/ID floor at this point")
        peak = int(np.nanargmax(ratio))
        high, low = ratio[peak], ratio[-1]
        if not math.isfinite(target) or not low - TOLERANCE <= target <= high + TOLERANCE:
            raise OutsideGrid(f"gm/ID = {target:g} 1/V is outside [{low:.4g}, {high:.4g}] "
                              f"at this L, V_SB and V_DS")
        crossings = [k for k in range(peak, len(ratio) - 1) if ratio[k] >= target >= ratio[k + 1]]
        if not crossings:
            raise OutsideGrid(f"gm/ID = {target:g} 1/V is not reached on the strong-inversion "
                              f"side of the peak at this L, V_SB and V_DS")
        k = crossings[0]
        if ratio[k] == target:
            return float(cube.v_gs[k])
        if ratio[k + 1] == target:
            return float(cube.v_gs[k + 1])

        def excess(v_gs):
            values = cube.along_gate(curve, v_gs)
            return values[column["gm"]] / values[column["id"]] - target

        return brentq(excess, cube.v_gs[k], cube.v_gs[k + 1], xtol=1e-9, maxiter=200)

    def extreme(self, device, quantity, corners, pick, **bias):
        """The least or greatest of one quantity over (corner, temperature) pairs, with its corner."""
        if pick not in ("min", "max"):
            raise ValueError(f"pick must be 'min' or 'max', not {pick!r}")
        if quantity not in sweep.COLUMNS or quantity in sweep.KEYS:
            raise ValueError(f"unknown quantity {quantity!r}")
        found = [Pick(corner, temperature, self.at(device, corner, temperature, **bias)[quantity])
                 for corner, temperature in corners]
        if not found:
            raise ValueError("no corners given")
        choose = min if pick == "min" else max
        return choose(found, key=lambda item: item.value)
