"""Interpolation in a gm/ID table, and the bias for a wanted gm/ID."""

import json
import math
import zipfile
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

AXES = ("l", "vsb", "vds", "vgs")
UNITS = {"l": "um", "vsb": "V", "vds": "V", "vgs": "V"}
DERIVED = ("gm_id", "id_w", "ft", "gm_gds")

# Each axis is interpolated by a cubic through the four grid points around the
# request, length on a log scale.
WINDOW = 4
EDGE = 1e-9
FLOOR = 1e-10  # A/um, least current density at which the inverse looks for a gm/ID


class TableError(Exception):
    pass


class RangeError(TableError):
    pass


class Table:
    def __init__(self, arrays, meta, source="table"):
        self.meta = meta
        self.source = source
        try:
            self.device = meta["device"]
            self.corner = meta["corner"]
            self.stored = tuple(meta["stored"])
            self.intensive = tuple(meta["intensive"])
            self.axes = {name: np.asarray(arrays[name], dtype=float) for name in AXES}
            self.values = {name: np.asarray(arrays[name], dtype=float) for name in self.stored}
        except KeyError as error:
            raise TableError(f"{source}: no {error.args[0]} in the table") from None
        shape = tuple(axis.size for axis in self.axes.values())
        for name, axis in self.axes.items():
            if axis.ndim != 1 or axis.size < WINDOW or not np.all(np.diff(axis) > 0):
                raise TableError(f"{source}: axis {name} must rise through {WINDOW} or more points")
        for name, values in self.values.items():
            if values.shape != shape:
                raise TableError(f"{source}: {name} has shape {values.shape}, the axes give {shape}")
            if not np.all(np.isfinite(values)):
                raise TableError(f"{source}: {name} has values that are not finite")
        self._log_axes = {name: np.log(axis) if name == "l" else axis for name, axis in self.axes.items()}

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: table not found")
        try:
            with np.load(path, allow_pickle=False) as data:
                arrays = {name: data[name] for name in data.files}
            meta = json.loads(str(arrays.pop("meta")))
        except (OSError, ValueError, KeyError, EOFError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: unreadable table ({type(error).__name__}: {error})") from None
        return cls(arrays, meta, str(path))

    def __repr__(self):
        return f"Table({self.device}, {self.corner})"

    # LOOKUP

    def __call__(self, name, *, l, vds, vsb=0.0, vgs=None, gm_id=None, w=None):
        """A stored or derived quantity at one bias, given either vgs or gm_id.

        Stored quantities other than vth are per um of width unless w (um) is given.
        Derived quantities are gm_id (1/V), id_w (A/um), ft (Hz) and gm_gds."""
        if (vgs is None) == (gm_id is None):
            raise TableError("give either vgs or gm_id")
        if gm_id is not None:
            vgs = self.vgs_for(gm_id, l=l, vds=vds, vsb=vsb)
        point = self._point(l=l, vsb=vsb, vds=vds, vgs=vgs)
        if name in DERIVED:
            return self._derived(name, point)
        value = float(self._interpolate(self._array(name), point))
        if w is not None and name not in self.intensive:
            if not w > 0:
                raise TableError(f"width w must be above 0, not {w}")
            value *= w
        return value

    def vgs_for(self, gm_id, *, l, vds, vsb=0.0):
        """VGS at which the device has the wanted gm/ID, on the branch above its weak-inversion
        peak. Grid points below FLOOR are left out, because the PMOS gm turns negative there
        at high VSD and its ratio to the current means nothing."""
        self._point(l=l, vsb=vsb, vds=vds, vgs=self.axes["vgs"][0])
        profile, current = self._profile(l, vds, vsb)
        usable = np.nonzero(current >= FLOOR)[0]
        if usable.size < 2:
            raise RangeError(f"{self.device} at {self.corner} carries less than {FLOOR:g} A/um at "
                             f"L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V over the whole VGS range")
        first = int(usable[0])
        peak = first + int(np.argmax(profile[first:]))
        branch = profile[peak:]
        low, high = float(branch[-1]), float(branch[0])
        where = (f"{self.device} at {self.corner}, L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        if not math.isfinite(gm_id) or not low <= gm_id <= high:
            raise RangeError(f"gm_id = {gm_id:g} 1/V is outside what {where} reaches ({low:.4g} to {high:.4g} 1/V)")
        grid = self.axes["vgs"]
        above = np.nonzero(branch >= gm_id)[0]
        index = peak + int(above[-1])
        if index == grid.size - 1:
            return float(grid[-1])

        def excess(vgs):
            return self._derived("gm_id", self._point(l=l, vsb=vsb, vds=vds, vgs=vgs)) - gm_id

        start, stop = float(grid[index]), float(grid[index + 1])
        for end in (start, stop):
            if abs(excess(end)) <= 1e-9 * gm_id:
                return end
        if excess(start) * excess(stop) > 0:
            raise TableError(f"gm_id = {gm_id:g} 1/V: the interpolation does not bracket it between "
                             f"VGS = {start:g} and {stop:g} V for {where}")
        vgs = brentq(excess, start, stop, xtol=1e-9)
        if abs(excess(vgs)) > 1e-6 * gm_id:
            raise TableError(f"gm_id = {gm_id:g} 1/V: no VGS between {start:g} and {stop:g} V gives it "
                             f"for {where}")
        return vgs

    def vgs_at(self, id_w, *, l, vds, vsb=0.0):
        """VGS at which the device carries the current density id_w (A/um), on the part of
        the VGS range where the current rises and lies above FLOOR."""
        where = f"{self.device} at {self.corner}, L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"
        grid = self.axes["vgs"]

        def current(vgs):
            return self._interpolate(self.values["id"], self._point(l=l, vsb=vsb, vds=vds, vgs=vgs))

        low, high = 0, grid.size - 1
        top = current(grid[high])
        if not math.isfinite(id_w) or not FLOOR <= id_w <= top:
            raise RangeError(f"ID/W = {id_w:g} A/um is outside what {where} carries "
                             f"({FLOOR:g} to {top:.4g} A/um)")
        while high - low > 1:
            middle = (low + high) // 2
            if current(grid[middle]) < id_w:
                low = middle
            else:
                high = middle

        def excess(vgs):
            value = current(vgs)
            return math.log(value / id_w) if value > 0 else -math.inf

        start, stop = float(grid[low]), float(grid[high])
        if abs(excess(stop)) <= 1e-9:
            return stop
        if not excess(start) < 0 < excess(stop):
            raise TableError(f"ID/W = {id_w:g} A/um: the current does not rise through it between "
                             f"VGS = {start:g} and {stop:g} V for {where}")
        return brentq(excess, start, stop, xtol=1e-9)

    def bias_for(self, gm_id, *, l, vds, vsb=0.0):
        """(VGS in V, ID/W in A/um) for a wanted gm/ID."""
        vgs = self.vgs_for(gm_id, l=l, vds=vds, vsb=vsb)
        return vgs, self("id_w", l=l, vds=vds, vsb=vsb, vgs=vgs)

    # INTERPOLATION

    def _array(self, name):
        if name not in self.values:
            raise TableError(f"{self.source}: no quantity {name!r} (stored: {', '.join(self.stored)}; "
                             f"derived: {', '.join(DERIVED)})")
        return self.values[name]

    def _point(self, **coordinates):
        point = []
        for name in AXES:
            value = float(coordinates[name])
            axis = self.axes[name]
            if not math.isfinite(value) or value < axis[0] - EDGE or value > axis[-1] + EDGE:
                raise RangeError(f"{name} = {value:g} {UNITS[name]} is outside the table of {self.device} "
                                 f"at {self.corner} ({axis[0]:g} to {axis[-1]:g} {UNITS[name]})")
            value = min(max(value, axis[0]), axis[-1])
            start = min(max(int(np.searchsorted(axis, value)) - WINDOW // 2, 0), axis.size - WINDOW)
            point.append((name, value, slice(start, start + WINDOW)))
        return tuple(point)

    def _interpolate(self, array, point):
        """Cubic through the four grid points around the request on each axis. Length,
        VSB and VGS are taken first at each of the four VDS points, and VDS last,
        because the current, gm and gmb are 0 at VDS = 0. A set of points that
        is positive throughout is combined as logarithms, which follows the exponential
        current in weak inversion."""
        (_, length, lengths), (_, vsb, vsbs), (_, vds, vdss), (_, vgs, vgss) = point
        inner = (_weights(self._log_axes["l"][lengths], math.log(length)),
                 _weights(self.axes["vsb"][vsbs], vsb),
                 _weights(self.axes["vgs"][vgss], vgs))
        block = array[lengths, vsbs, vdss, vgss]
        positive = np.all(block > 0, axis=(0, 1, 3))
        values = np.where(positive[None, None, :, None], np.log(np.abs(block) + (block == 0)), block)
        nodes = np.tensordot(inner[1], np.tensordot(inner[0], values, axes=(0, 0)), axes=(0, 0))
        nodes = nodes @ inner[2]
        nodes = np.where(positive, np.exp(np.where(positive, nodes, 0.0)), nodes)
        return _combine(nodes, (_weights(self.axes["vds"][vdss], vds),))

    def _derived(self, name, point):
        current = self._interpolate(self.values["id"], point)
        gm = self._interpolate(self.values["gm"], point)
        if name == "id_w":
            return float(current)
        if name == "ft":
            return float(gm / (2 * math.pi * self._interpolate(self.values["cgg"], point)))
        if name == "gm_gds":
            return float(gm / self._interpolate(self.values["gds"], point))
        if not current > 0:
            raise RangeError(f"gm/ID of {self.device} is not defined where ID is {current:g} A/um")
        return float(gm / current)

    def _profile(self, l, vds, vsb):
        """gm/ID and ID/W at every VGS of the grid, each looked up as a single point would be."""
        points = [self._point(l=l, vsb=vsb, vds=vds, vgs=vgs) for vgs in self.axes["vgs"]]
        current = np.array([self._interpolate(self.values["id"], point) for point in points])
        if not np.all(current > 0):
            raise RangeError(f"gm/ID of {self.device} is not defined at VDS = {vds:g} V, "
                             f"where ID is not above 0")
        gm = np.array([self._interpolate(self.values["gm"], point) for point in points])
        return gm / current, current


def _weights(nodes, x):
    """Weights of the cubic through four nodes, at x."""
    nodes = nodes.tolist()
    weights = [1.0] * WINDOW
    for j in range(WINDOW):
        for m in range(WINDOW):
            if m != j:
                weights[j] *= (x - nodes[m]) / (nodes[j] - nodes[m])
    return np.array(weights)


def _combine(values, weights):
    """values contracted with one weight vector for each leading axis."""
    positive = bool(np.all(values > 0))
    result = np.log(values) if positive else values
    for axis_weights in weights:
        result = np.tensordot(axis_weights, result, axes=(0, 0))
    return math.exp(result) if positive else float(result)
