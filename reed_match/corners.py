"""Corners, limits, settings and the operating-point helpers that every cell's sizing shares."""

import tomllib
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq


class SizingError(Exception):
    pass

# bench facts (benches/lib/bias_tee.sp): the laser is its forward voltage behind
# its own 5 ohm and the 20 ohm damping resistor
LASER_FORWARD = 1.2
LASER_OHM = 25.0
LASER_SUPPLY = 3.3
Z0 = 25.0
BAND = (10e6, 2.5e9)

@dataclass
class Settings:
    """Choices that the equations do not make. Each is a first-cut figure of the plan or a
    figure that the termination cell's own runs measured."""

    ma1_current: float = 12e-3
    rds: float = 5.0
    # The replica's own threshold mismatch sets most of Ma1's spread over the dc bench's samples: 2.5%
    # of sigma with 2 fingers of 50, against 2% for the whole stage, so it has 6 of 48.
    replica_ratio: int = 8
    replica_fingers: int = 6
    ma1_lengths: tuple = (0.15, 0.18, 0.25)
    # the metal2 tracks over Ma1's fingers need 2.5 um (layout/sky130/termination.tcl)
    ma1_finger_range: tuple = (2.5, 10.0)
    ma2_finger_w: float = 10.0

    # the extracted cell reads 0.9 to 1.3 ohm higher and up to 0.4 dB lower than the schematic
    extraction_zout_ohm: float = 1.0
    extraction_rl_db: float = 0.4
    # the 30 mismatch samples of the extracted cell spread 0.7 ohm either side
    mismatch_zout_ohm: float = 0.7
    # the bias driver's incomplete steering may take up to 1 point of row 3
    share_margin_pct: float = 1.0
    rg_grid: tuple = tuple(float(value) for value in range(120, 255, 5))
    laser_supplies: tuple = (3.135, 3.3, 3.465)

    # The gate is AC-coupled: Cc from VC to VG and Rbias from VGB to VG put the coupling corner near
    # 1.5 MHz. Magic extracts 39 fF from Cc's bottom plate (on VC) and 7 fF from its top plate (on VG)
    # for 5 pF of cap_mim_m3_1, and the gate bus itself carried 28 fF in the first extracted cell.
    cc: float = 5e-12
    cc_unit_max: float = 30.0
    rbias: float = 20e3
    plate_bottom: float = 39e-15 / 5e-12
    plate_top: float = 7e-15 / 5e-12
    vc_wiring: float = 20e-15
    vg_wiring: float = 28e-15
    vc_budget: float = 150e-15

    # Capacitance at OUT beyond the pin: switch A's drain, plus a MIM capacitor where the return
    # loss wants more, up to out_cap_max in all. out_cap is the switch drain that the termination is
    # sized with before the switch pair exists.
    out_cap: float = 0.6e-12
    out_cap_max: float = 1.5e-12
    out_mim_step: float = 0.1e-12

    # the servo loop's unity gain at tt, under the loop bench's 1 MHz
    loop_unity_mhz: float = 0.9

    # k nulls Ma1's current swing under data at tt, within these bounds on k over 1 + Rg/Z0
    kfac_range: tuple = (0.8, 1.2)

    # OUT low is taken at the largest Imod that the 40 mA setting delivers: row 4's error at 40 mA,
    # up to 0.7%, plus three sigma of mismatch, 1.0% over 30 samples of the dc bench at tt
    imod_high: float = 1.037

    bias_a: int = 4
    bias_l: float = 0.15
    bias_finger_w: float = 1.0
    bias_fingers: int = 2
    # a long mirror, because the replica's feed copies MP2
    mirror_l: float = 1.0
    mirror_finger_w: float = 3.0
    # the kit's pfet_01v8 has a threshold near 1 V, so the mirror runs at 1.1 V
    mirror_vsg: float = 1.1
    # a drain counts as saturated while its gm/gds is 5 or more
    drain_gain: float = 5.0
    headroom_margin: float = 0.05

    # In the stage the replica's reference comes from the constant-gm bias, so Ma1's current follows the
    # bias current; by corner name, its share of the largest value. Empty, Ma1 holds ma1_current
    # everywhere, as the termination_cell bench holds it.
    ma1_ratio: dict = field(default_factory=dict)

def stage_settings(settings, bias_points):
    """The settings with Ma1's current following the bias current, at ma1_current where the bias current
    is largest, because OUT low is lowest there."""
    largest = max(values["current_ua"] for values in bias_points.values())
    return replace(settings, ma1_ratio={name: values["current_ua"] / largest for name, values in bias_points.items()})

def at_corner(settings, corner):
    """The settings with Ma1's current as the stage runs it at a corner."""
    ratio = settings.ma1_ratio.get(corner.name, 1.0)
    return settings if ratio == 1.0 else replace(settings, ma1_current=settings.ma1_current * ratio)

@dataclass
class Corner:
    name: str
    process: str
    temp: float
    vdd: float
    res: str = "nom"

@dataclass
class Limits:
    corners: list
    zout_min: float
    zout_max: float
    return_loss_min: float
    share_min: float
    imod_ma: list = field(default_factory=list)

def read_limits(path):
    """The rows that the sizing holds, from the locked limits file."""
    try:
        with open(path, "rb") as file:
            data = tomllib.load(file)
    except OSError as error:
        raise SizingError(f"{path}: cannot be read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None

    rows = {row.get("name"): row for row in data.get("spec", [])}
    for name in ("termination_impedance", "return_loss", "delivered_current"):
        if name not in rows:
            raise SizingError(f"{path}: row {name} is missing")
    corners = []
    for corner in data.get("corner", []):
        try:
            corners.append(Corner(corner["name"], corner["process"], float(corner["temp"]), float(corner["vdd"]),
                                  {"high": "high", "low": "low"}.get(corner.get("res"), "nom")))
        except KeyError as error:
            raise SizingError(f"{path}: corner {corner.get('name')} has no {error}") from None
    if not corners:
        raise SizingError(f"{path}: no corners")
    imod = rows["termination_impedance"].get("at", {}).get("imod_ma", [])
    bounds = []
    for name, bound in (("termination_impedance", "min"), ("termination_impedance", "max"),
                        ("return_loss", "min"), ("delivered_current", "min")):
        value = rows[name].get(bound)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise SizingError(f"{path}: row {name} has no numeric {bound}")
        bounds.append(float(value))
    imod = imod if isinstance(imod, list) else [imod]
    if not imod or not all(isinstance(value, (int, float)) and value > 0 for value in imod):
        raise SizingError(f"{path}: row termination_impedance has no Imod settings in its at")
    return Limits(corners, *bounds, sorted(imod))

# device figures

# cap_mim_m3_1 of the kit: an area and a perimeter term on the drawn sides, each widened by the kit's
# m3_dw and the corner's tol_m3, by the cap corner (equal to the res corner in every corner here)
MIM = {"nom": (2.00e-15, 0.19e-15, -0.025), "high": (2.231e-15, 0.35e-15, -0.0705),
       "low": (1.778e-15, 0.03e-15, 0.0205)}


def mim_farad(w, l, units, cap):
    area, perimeter, widen = MIM[cap]
    w, l = w + widen, l + widen
    return units * (area * w * l + perimeter * 2 * (w + l))


def mim_units(farad, side_max, cap="nom"):
    """The fewest square units no larger than side_max that make up `farad`, and their side."""
    units = 1
    while mim_farad(side_max, side_max, units, cap) < farad:
        units += 1
    return mim_side(farad, units, cap), units


def mim_side(farad, units, cap="nom"):
    """The side of a square unit, on a 0.05 um grid, that gives `farad` in `units` units."""
    side = brentq(lambda x: mim_farad(x, x, units, cap) - farad, 1.0, 100.0, xtol=1e-4)
    return round(side / 0.05) * 0.05


def device(model, l, finger_w, fingers):
    """A device table as the design file holds it."""
    return {"model": model, "l_um": l, "finger_w_um": finger_w, "fingers": int(fingers)}


def width(part):
    return part["finger_w_um"] * part["fingers"]


def point(device, corner, l, finger_w):
    return device.point(corner.process, corner.temp, l, finger_w)

def drain_current(table, width, vgs, vds, vsb=0.0):
    """Id of a device from its table point. A source above the body is taken as a threshold shift of
    gmb/gm times vsb, because the table holds gmb only at vsb = 0."""
    if vgs <= 0:
        return 0.0
    vds = min(max(vds, 0.02), 1.98)
    if vsb > 0:
        # gm and gmb both fade below threshold, where their ratio means little
        values = table(min(vgs, 1.8), vds)
        vgs -= min(max(values["gmb"] / values["gm"], 0.0), 0.6) * vsb
    return table(min(max(vgs, 0.0), 1.8), vds)["id"] * width

def table_vgs(table, density, vds):
    """vgs at which a table point carries `density` per um."""
    return brentq(lambda vgs: table(vgs, vds)["id"] - density, 0.0, 1.8, xtol=1e-7)

def saturated_vgs(table, vds, gain):
    """The highest vgs at which a device is still saturated at vds, taken as gm/gds of at least
    `gain`; above it the device goes into triode."""
    def margin(vgs):
        values = table(vgs, vds)
        return values["gm"] / values["gds"] - gain
    if margin(0.3) < 0:
        raise SizingError(f"no bias saturates a device at {vds:.3f} V")
    if margin(1.8) >= 0:
        return 1.8
    return brentq(margin, 0.3, 1.8, xtol=1e-4)

def size_drain(table, current, vds, gain):
    """Width at which a device carries `current` at vds while still saturated: the largest current
    density that the table allows there."""
    vgs = saturated_vgs(table, vds, gain)
    return current / table(vgs, vds)["id"], vgs

def band():
    return np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), 400)

def crossings(kit, limits):
    """The locked corners, then every process at 0, 27 and 80 C with the resistors at either corner,
    each at the VDD of its process's locked corner, and ff at 80 C with the lowest VDD."""
    corners = list(limits.corners)
    vdd_of = {corner.process: corner.vdd for corner in limits.corners}
    for process in kit.processes:
        for temp in kit.temps:
            for res in ("low", "high"):
                corners.append(Corner(f"{process}_{temp}c_res_{res}", process, float(temp),
                                      vdd_of.get(process, kit.vdd_nom), res))
    corners.append(Corner("ff_80c_low_vdd", "ff", 80.0, kit.vdd_min, "low"))
    return corners

def nominal(limits):
    for corner in limits.corners:
        if corner.process == "tt":
            return corner
    raise SizingError("the limits file has no tt corner")
