"""Process kits: corners, model decks and the device tables that the sizing reads.

The device tables hold one device of nf=2 fingers with the xschem symbol's drain and
source geometry, its source and bulk at 0 V, so they hold gmb there and no larger body
effect. Every value is per um of total width. id, gm, gds and gmb are those of the device's
terminals. The model's own gm and gds are taken at its internal source and drain, behind the
diffusion resistance of nrs and nrd (each side about 140 ohm um for the nfet and 500 for the
pfet), and at high current read up to 20% high in saturation and 60% in deep triode. The capacitances are the
model's, at those internal nodes, with overlap and junction added:

    cgs = -dQg/dVs + overlap    cgd = -dQg/dVd + overlap
    cgb = -dQg/dVb + overlap    cdb = -dQb/dVd + drain junction

cgs + cgd + cgb is the gate's capacitance with the other terminals grounded; the drain's is
cgd + cdb plus the channel's share from source to drain, which is small in saturation. Seen
through the source resistance, a gate in strong inversion reads a few per cent less than
this sum.

At ss and ff the kit's threshold shift grows as a device's total width falls, and the
table's device is only 2 wf wide. Near threshold a wide device of 1 um fingers draws up to
13% more than the table at ss and 10% less at ff; from 3 um fingers it is within 3.5%, and
at vgs 1.2 V within 2.5%.
"""

import math
import numbers
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline, PchipInterpolator
from scipy.optimize import brentq

from . import table

HERE = Path(__file__).resolve().parent
CORNER_FILES = {"nom": "typical", "high": "high", "low": "low"}
ID, GM, GDS = (table.QUANTITIES.index(name) for name in ("id", "gm", "gds"))
CAPACITANCES = np.array([name.startswith("c") for name in table.QUANTITIES])
QUOTES = "\"'"


class KitError(Exception):
    pass


@dataclass(frozen=True)
class DeviceKind:
    model: str
    polarity: str


@dataclass(frozen=True)
class ResistorKind:
    model: str
    width: float


SKY130 = {
    "pdk": "sky130A",
    "library": "libs.tech/combined/sky130.lib.spice",
    "devices": {"nfet_01v8": DeviceKind("sky130_fd_pr__nfet_01v8", "n"),
                "pfet_01v8": DeviceKind("sky130_fd_pr__pfet_01v8", "p")},
    # thick-oxide devices, drawn by the tool without a table
    "thick": {"nfet_g5v0d10v5": DeviceKind("sky130_fd_pr__nfet_g5v0d10v5", "n"),
              "pfet_g5v0d10v5": DeviceKind("sky130_fd_pr__pfet_g5v0d10v5", "p")},
    "resistors": {"res_high_po_5p73": ResistorKind("sky130_fd_pr__res_high_po_5p73", 5.73),
                  "res_xhigh_po_0p35": ResistorKind("sky130_fd_pr__res_xhigh_po_0p35", 0.35)},
}
KITS = {"sky130": SKY130}


def load(name):
    if name not in KITS:
        raise KitError(f"no kit named {name!r}; the kits known are: {', '.join(sorted(KITS))}")
    pdk_root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk").absolute()
    folder = pdk_root / KITS[name]["pdk"]
    if not (folder / KITS[name]["library"]).is_file():
        raise KitError(f"kit {name}: its PDK folder {folder} is not installed "
                       f"(no {KITS[name]['library']}; PDK_ROOT is {pdk_root})")
    return Kit(name, KITS[name]["pdk"], pdk_root)


@dataclass
class Kit:
    name: str
    pdk: str
    pdk_root: Path
    vdd_min: float = 1.62
    vdd_nom: float = 1.8
    vdd_max: float = 1.98
    device_voltage_max: float = 1.98
    lmin: float = 0.15
    temps: tuple = (0, 27, 80)
    processes: tuple = ("tt", "ss", "ff")
    finger_widths: tuple = (1.0, 3.0, 10.0)
    lengths: tuple = (0.15, 0.18, 0.25, 0.5, 1.0)
    corners: tuple = ("nom", "high", "low")
    spiceinit: str = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    _devices: dict = field(default_factory=dict, repr=False)
    _resistors: dict = field(default_factory=dict, repr=False)

    @property
    def tables(self):
        return HERE / self.name

    def model_lines(self, process, res="nom", cap="nom"):
        """The kit library's section for the process, its includes made whole paths and its passive
        corner swapped for res and cap, as the sign-off writes them into its decks."""
        if process not in self.processes:
            raise KitError(f"kit {self.name} has no process {process!r}; it has {', '.join(self.processes)}")
        for part, corner in (("res", res), ("cap", cap)):
            if corner not in self.corners:
                raise KitError(f"kit {self.name} has no {part} corner {corner!r}; it has {', '.join(self.corners)}")

        library = self.pdk_root / self.pdk / KITS[self.name]["library"]
        found = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
        if not found:
            raise KitError(f"kit {self.name}: {library} has no section {process}")
        lines = []
        for line in found[1].split("\n"):
            if line.startswith(".include "):
                line = f".include {library.parent / line.split()[1].strip(QUOTES)}"
            elif not line.startswith(".param "):
                continue
            line = line.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
            line = line.replace("res_typical__cap_typical", f"res_{CORNER_FILES[res]}__cap_{CORNER_FILES[cap]}")
            lines.append(line)

        for line in lines:
            if line.startswith(".include ") and not Path(line.split(maxsplit=1)[1]).is_file():
                raise KitError(f"kit {self.name} has no corner {process} with res {res} and cap {cap}: "
                               f"{line.split(maxsplit=1)[1]} is not there")
        return "\n".join(lines) + "\n"

    def device_kinds(self):
        return tuple(KITS[self.name]["devices"])

    def device_kind(self, name):
        kinds = KITS[self.name]["devices"]
        if name not in kinds:
            raise KitError(f"kit {self.name} has no device {name!r}; it has {', '.join(kinds)}")
        return kinds[name]

    def thick_device(self, name):
        kinds = KITS[self.name].get("thick", {})
        if name not in kinds:
            raise KitError(f"kit {self.name} has no thick-oxide device {name!r}; it has {', '.join(kinds) or 'none'}")
        return kinds[name]

    def device(self, name, path=None):
        """A device and its table, by default the one committed beside this module."""
        kind = self.device_kind(name)
        path = Path(path or self.tables / f"{name}.csv.gz")
        if path not in self._devices:
            self._devices[path] = Device(self, name, kind.model, kind.polarity, path)
        return self._devices[path]

    def resistor_kinds(self):
        return tuple(KITS[self.name]["resistors"])

    def resistor_kind(self, name):
        kinds = KITS[self.name]["resistors"]
        if name not in kinds:
            raise KitError(f"kit {self.name} has no resistor {name!r}; it has {', '.join(kinds)}")
        return kinds[name]

    def resistor(self, name, path=None):
        kind = self.resistor_kind(name)
        path = Path(path or self.tables / f"{name}.csv")
        if path not in self._resistors:
            self._resistors[path] = Resistor(self, name, kind.model, kind.width, path)
        return self._resistors[path]


def _read(kit, reader, path, grid):
    try:
        axes, values = reader(path)
    except table.TableError as error:
        raise KitError(f"kit {kit.name}: {error}") from None
    for key, wanted in grid.items():
        if axes[key] != tuple(wanted):
            raise KitError(f"kit {kit.name}: {path} has {key} {list(axes[key])}, not the kit's {list(wanted)}")
    return axes, values


def _exact(kit, what, value, grid):
    for i, point in enumerate(grid):
        if point == value:
            return i
    listed = ", ".join(format(point, "g") if isinstance(point, float) else point for point in grid)
    raise KitError(f"kit {kit.name}: {what} {value!r} is not in the table, which has {listed}")


def _bracket(kit, what, value, grid, unit="um"):
    """Index of the interval of an ascending grid that holds value, and value's place in it."""
    low, high = grid[0], grid[-1]
    if not (isinstance(value, numbers.Real) and low - 1e-9 <= value <= high + 1e-9):
        raise KitError(f"kit {kit.name}: {what} = {value!r} is outside the table, {low:g} to {high:g} {unit}")
    i = int(np.clip(np.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2))
    return i, float(np.clip((value - grid[i]) / (grid[i + 1] - grid[i]), 0, 1))


def _forms(values, log_id=True):
    """The forms that the interpolation works on: log id (or id), gm/id, log gds, the capacitances."""
    forms = values.copy()
    forms[..., ID] = np.log(values[..., ID]) if log_id else values[..., ID]
    forms[..., GM] = values[..., GM] / values[..., ID]
    forms[..., GDS] = np.log(values[..., GDS])
    return forms


def _values(forms, log_id=True):
    values = forms.copy()
    values[..., ID] = np.exp(forms[..., ID]) if log_id else forms[..., ID]
    values[..., GM] = forms[..., GM] * values[..., ID]
    values[..., GDS] = np.exp(forms[..., GDS])
    return values


class Device:
    """A device's table. Along vgs each quantity is a cubic spline: of log id, of gm/id (gm turns
    negative in deep triode at high vgs), of log gds and of the capacitances themselves. Along vds
    it is a monotone cubic (PCHIP) of the same forms but id itself, which is close to linear in vds
    in triode. Along L the capacitances are linear in L and the rest linear in log L; along the
    finger width all are linear in 1/wf, as the diffusion's perimeter and resistance go.

    The kit's models are binned in L and W, and between bins they need not be smooth: below strong
    inversion the nfet's id rises from L 0.25 to 0.3 um. Between the table's lengths, id and gm
    can then be 10 to 30% off there, against a few per cent in strong inversion."""

    def __init__(self, kit, name, model, polarity, path):
        self.kit, self.name, self.model, self.polarity, self.path = kit, name, model, polarity, path
        grid = {"process": sorted(kit.processes), "temp": [float(t) for t in sorted(kit.temps)],
                "l": sorted(kit.lengths), "wf": sorted(kit.finger_widths)}
        axes, values = _read(kit, table.read_device, path, grid)
        self.processes, self.temps = axes["process"], axes["temp"]
        self.lengths, self.finger_widths = axes["l"], axes["wf"]
        self.vgs, self.vds = axes["vgs"], axes["vds"]
        if (values[..., [ID, GDS]] <= 0).any():
            raise KitError(f"kit {kit.name}: {path} has id or gds at or below zero")
        self._forms = _forms(values)
        self._splines = {}
        self._points = {}

    def _spline(self, process, temp):
        key = (self.processes.index(process), self.temps.index(temp))
        if key not in self._splines:
            self._splines[key] = CubicSpline(self.vgs, self._forms[key], axis=2)
        return self._splines[key]

    def lookup(self, process, temp, l, wf, vgs, vds):
        """id, gm, gds, cgs, cgd, cgb and cdb per um of total width (A, S, F). For the pfet vgs and
        vds are magnitudes, and so are the results."""
        _exact(self.kit, "process", process, self.processes)
        temp = self.temps[_exact(self.kit, "temp", temp, self.temps)]
        sense = "" if self.polarity == "n" else ", as magnitudes"
        _bracket(self.kit, f"{self.name} vgs", vgs, self.vgs, "V" + sense)
        _bracket(self.kit, f"{self.name} vds", vds, self.vds, "V" + sense)
        i_l, _ = _bracket(self.kit, f"{self.name} l", l, self.lengths)
        i_wf, _ = _bracket(self.kit, f"{self.name} finger width", wf, self.finger_widths)

        forms = self._spline(process, temp)(vgs)[i_l:i_l + 2, i_wf:i_wf + 2]
        forms = _forms(_values(forms), log_id=False)
        forms = _forms(_values(PchipInterpolator(self.vds, forms, axis=2)(vds), log_id=False))

        lengths = self.lengths
        t_log = math.log(l / lengths[i_l]) / math.log(lengths[i_l + 1] / lengths[i_l])
        t_l = np.where(CAPACITANCES, (l - lengths[i_l]) / (lengths[i_l + 1] - lengths[i_l]), t_log)
        forms = forms[0] * (1 - t_l) + forms[1] * t_l

        widths = self.finger_widths
        t_wf = (1 / wf - 1 / widths[i_wf]) / (1 / widths[i_wf + 1] - 1 / widths[i_wf])
        forms = forms[0] * (1 - t_wf) + forms[1] * t_wf
        return {quantity: float(value) for quantity, value in zip(table.QUANTITIES, _values(forms))}

    def point(self, process, temp, l, wf):
        """A fast lookup in vgs and vds alone, for one corner, length and finger width, interpolated
        the same way as lookup() but with a linear step along vds."""
        key = (process, temp, l, wf)
        if key not in self._points:
            self._points[key] = _Point(self, process, temp, l, wf)
        return self._points[key]

    def vgs_for(self, id_per_um, process, temp, l, wf, vds):
        """The vgs at which the table's id per um is id_per_um."""
        def excess(vgs):
            return math.log(self.lookup(process, temp, l, wf, vgs, vds)["id"] / id_per_um)

        low, high = self.vgs[0], self.vgs[-1]
        if not id_per_um > 0:
            raise KitError(f"kit {self.kit.name}: {self.name} id per um must be above zero, not {id_per_um!r}")
        if excess(low) > 0 or excess(high) < 0:
            least = self.lookup(process, temp, l, wf, low, vds)["id"]
            most = self.lookup(process, temp, l, wf, high, vds)["id"]
            raise KitError(f"kit {self.kit.name}: {self.name} id {id_per_um:.4g} A/um is outside the table at "
                           f"l {l}, wf {wf}, vds {vds}: {least:.4g} to {most:.4g} A/um")
        return brentq(excess, low, high, xtol=1e-7)


class _Point:
    def __init__(self, device, process, temp, l, wf):
        kit = device.kit
        _exact(kit, "process", process, device.processes)
        temp = device.temps[_exact(kit, "temp", temp, device.temps)]
        i_l, _ = _bracket(kit, f"{device.name} l", l, device.lengths)
        i_wf, _ = _bracket(kit, f"{device.name} finger width", wf, device.finger_widths)
        self.device, self.vgs, self.vds = device, device.vgs, np.array(device.vds)

        # length and finger width first, on the table's own grid of vgs and vds
        forms = device._forms[device.processes.index(process), device.temps.index(temp)]
        forms = forms[i_l:i_l + 2, i_wf:i_wf + 2]
        lengths, widths = device.lengths, device.finger_widths
        t_log = math.log(l / lengths[i_l]) / math.log(lengths[i_l + 1] / lengths[i_l])
        t_l = np.where(CAPACITANCES, (l - lengths[i_l]) / (lengths[i_l + 1] - lengths[i_l]), t_log)
        forms = forms[0] * (1 - t_l) + forms[1] * t_l
        t_wf = (1 / wf - 1 / widths[i_wf]) / (1 / widths[i_wf + 1] - 1 / widths[i_wf])
        forms = forms[0] * (1 - t_wf) + forms[1] * t_wf
        self.spline = CubicSpline(self.vgs, forms, axis=0)

    def __call__(self, vgs, vds):
        kit, name = self.device.kit, self.device.name
        _bracket(kit, f"{name} vgs", vgs, self.vgs, "V")
        i, t = _bracket(kit, f"{name} vds", vds, tuple(self.vds), "V")
        along = _values(self.spline(vgs)[i:i + 2])
        values = along[0] * (1 - t) + along[1] * t

        # id as a cubic Hermite in vds, from id and gds at both ends, since deep triode bends it
        step = self.vds[i + 1] - self.vds[i]
        h00, h10 = 2 * t ** 3 - 3 * t ** 2 + 1, t ** 3 - 2 * t ** 2 + t
        h01, h11 = -2 * t ** 3 + 3 * t ** 2, t ** 3 - t ** 2
        values[ID] = (h00 * along[0, ID] + h10 * step * along[0, GDS]
                      + h01 * along[1, ID] + h11 * step * along[1, GDS])
        return dict(zip(table.QUANTITIES, values.tolist()))


class Resistor:
    """A resistor's value against its drawn length, linear between the table's lengths as the
    model is: the body's squares plus the heads."""

    def __init__(self, kit, name, model, width, path):
        self.kit, self.name, self.model, self.width, self.path = kit, name, model, width, path
        grid = {"res": sorted(kit.corners), "temp": [float(t) for t in sorted(kit.temps)]}
        axes, values = _read(kit, table.read_resistor, path, grid)
        self.corners, self.temps, self.lengths = axes["res"], axes["temp"], axes["l"]
        self._ohms = values[..., 0]
        if (np.diff(self._ohms, axis=2) <= 0).any():
            raise KitError(f"kit {kit.name}: {path} does not rise with length")

    def _row(self, res, temp):
        i = _exact(self.kit, "res", res, self.corners)
        return self._ohms[i, _exact(self.kit, "temp", temp, self.temps)]

    def value(self, l, res, temp):
        ohms = self._row(res, temp)
        i, t = _bracket(self.kit, f"{self.name} l", l, self.lengths)
        return float(ohms[i] * (1 - t) + ohms[i + 1] * t)

    def length_for(self, ohm, res, temp):
        ohms = self._row(res, temp)
        i, t = _bracket(self.kit, f"{self.name} value", ohm, tuple(ohms), "ohm")
        return float(self.lengths[i] * (1 - t) + self.lengths[i + 1] * t)
