"""Corner sizing of the termination cell and the constant-gm bias from a kit's tables."""

import tomllib
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq, root

from . import equations, kits


class SizingError(Exception):
    pass


# bench facts (benches/lib/bias_tee.sp): the laser is its forward voltage behind
# its own 5 ohm and the 20 ohm damping resistor
LASER_FORWARD = 1.2
LASER_OHM = 25.0
LASER_SUPPLY = 3.3
Z0 = 25.0
BAND = (10e6, 2.5e9)
E96 = np.array([100, 102, 105, 107, 110, 113, 115, 118, 121, 124, 127, 130, 133, 137, 140, 143, 147, 150,
                154, 158, 162, 165, 169, 174, 178, 182, 187, 191, 196, 200, 205, 210, 215, 221, 226, 232,
                237, 243, 249, 255, 261, 267, 274, 280, 287, 294, 301, 309, 316, 324, 332, 340, 348, 357,
                365, 374, 383, 392, 402, 412, 422, 432, 442, 453, 464, 475, 487, 499, 511, 523, 536, 549,
                562, 576, 590, 604, 619, 634, 649, 665, 681, 698, 715, 732, 750, 768, 787, 806, 825, 845,
                866, 887, 909, 931, 953, 976])


@dataclass
class Settings:
    """Choices that the equations do not make. Each is a first-cut figure of the plan or a
    figure that the termination cell's own runs measured."""

    ma1_current: float = 12e-3
    rds: float = 5.0
    replica_ratio: int = 25
    replica_fingers: int = 2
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
    out_cap: float = 0.5e-12
    vg_allowance: float = 20e-15
    rg_grid: tuple = tuple(float(value) for value in range(120, 255, 5))
    laser_supplies: tuple = (3.135, 3.3, 3.465)
    imod_high: float = 1.1

    bias_a: int = 4
    bias_l: float = 0.15
    bias_finger_w: float = 1.0
    bias_fingers: int = 2
    mirror_l: float = 0.5
    mirror_finger_w: float = 3.0
    # the kit's pfet_01v8 has a threshold near 1 V, so the mirror runs at 1.1 V
    mirror_vsg: float = 1.1
    # a drain at VG counts as saturated while its gm/gds is 5 or more
    drain_gain: float = 5.0
    drain_l: float = 0.15
    least_vds: float = 0.2
    headroom_margin: float = 0.05
    source_margin: float = 1.1

    # In the stage the replica's reference comes from the constant-gm bias, so Ma1's current follows the
    # bias current; by corner name, its share of the tt value. Empty, Ma1 holds ma1_current everywhere,
    # as the termination_cell bench holds it.
    ma1_ratio: dict = field(default_factory=dict)


def stage_settings(settings, bias_points):
    """The settings with Ma1's current following the bias current, at ma1_current where the bias current
    is largest, because OUT low and the headroom at VG are worst there."""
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


@dataclass
class Cell:
    """The termination cell as the sizing sees it."""
    ma1_l: float
    ma1_finger_w: float
    fingers: int
    rg_l: float = 0.0
    rg: float = 160.0

    @property
    def ma1_width(self):
        return self.ma1_finger_w * self.fingers


def cell_of(design):
    """The sizing's view of a design file's termination cell."""
    termination = design["termination"]
    ma1 = termination["ma1"]
    return Cell(ma1["l_um"], ma1["finger_w_um"], ma1["fingers"], termination["rg"]["l_um"], termination["rg_ohm"])


# operating points

def ma1_current(table, cell, vg, vo, rds):
    """Ma1's current with its gate at vg, its drain at vo and Ma2 as rds."""
    width = cell.ma1_width

    def error(current):
        return drain_current(table, width, vg - current * rds, vo - current * rds) - current
    top = drain_current(table, width, vg, vo)
    if top <= 0:
        return 0.0
    return brentq(error, 0.0, top, xtol=1e-9)


@dataclass
class Held:
    """The two static states with the servo and the replica drain held, as the termination_cell bench holds them."""
    vg: list
    vo: list
    ma1: list
    laser: list
    repg: float
    hold: float
    k: float


def held_states(table, corner, cell, settings, rg, rds, imod, supply, k):
    """The servo current into VG at which VG less the replica gate, averaged over both states, is zero,
    with the replica drain at the mean of the two OUT levels. Unknowns: OUT, VG and Ma1's current in
    each state, the hold and the replica gate."""
    current, width = settings.ma1_current, cell.ma1_width
    laser = supply - LASER_FORWARD
    sinks, biases = (0.0, imod), (imod / k, 0.0)

    def residuals(x):
        vo, vg, ma1 = x[0:2], x[2:4], x[4:6] * current
        hold, repg = x[6] * 1e-3, x[7]
        errors = []
        for state in (0, 1):
            errors += [
                drain_current(table, width, vg[state] - ma1[state] * rds, vo[state] - ma1[state] * rds) / current
                - ma1[state] / current,
                ((laser - vo[state]) / LASER_OHM - ma1[state] - sinks[state] - (vo[state] - vg[state]) / rg) / current,
                ((vo[state] - vg[state]) / rg - biases[state] + hold) / 1e-3]
        mean_out = (vo[0] + vo[1]) / 2
        errors += [10 * ((vg[0] + vg[1]) / 2 - repg),
                   drain_current(table, width, repg - current * rds, mean_out - current * rds) / current - 1]
        return errors

    # first guess: Ma1 at its design current, VG at a replica gate for OUT near 1.3 V
    vds = 1.3 - current * rds
    repg = table_vgs(table, current / width, vds) + current * rds
    guess_vo = [(laser - LASER_OHM * (current + sink) + LASER_OHM * repg / rg) / (1 + LASER_OHM / rg) for sink in sinks]
    guess_hold = biases[0] - (guess_vo[0] - repg) / rg
    x0 = guess_vo + [repg, repg, 1.0, 1.0, guess_hold * 1e3, repg]
    solution = root(residuals, x0, method="hybr", options={"xtol": 1e-10})
    if not solution.success or max(abs(value) for value in residuals(solution.x)) > 1e-6:
        raise SizingError(f"no held operating point of the termination at {corner.name}, laser supply {supply} V: "
                          f"{solution.message}")
    x = solution.x
    vo, vg, ma1 = list(x[0:2]), list(x[2:4]), list(x[4:6] * current)
    return Held(vg, vo, ma1, [(laser - level) / LASER_OHM for level in vo], x[7], x[6] * 1e-3, k)


def table_vgs(table, density, vds):
    """vgs at which a table point carries `density` per um."""
    return brentq(lambda vgs: table(vgs, vds)["id"] - density, 0.0, 1.8, xtol=1e-7)


def static_state(table, cell, settings, rg, rds, sink, supply):
    """A static data state with the servo holding VG at the replica gate and the replica drain at that
    state's OUT, so Ma1 carries its design current."""
    current = settings.ma1_current
    laser = supply - LASER_FORWARD
    vo = 1.3
    for _ in range(20):
        vg = table_vgs(table, current / cell.ma1_width, vo - current * rds) + current * rds
        vo_next = (laser - LASER_OHM * (current + sink) + LASER_OHM * vg / rg) / (1 + LASER_OHM / rg)
        if abs(vo_next - vo) < 1e-7:
            return vo_next, vg
        vo = vo_next
    raise SizingError(f"no static state of the termination with {sink * 1e3:g} mA sunk at OUT and a laser supply "
                      f"of {supply} V: OUT still moves by {abs(vo_next - vo) * 1e3:.2g} mV after 20 passes")


# impedance

def zin_at(table, cell, rg, ma2, vg, vo, current, frequency, c_out=0.0, c_vg=0.0, stage=None):
    """Ma1's small-signal figures at its operating point, and the cell's impedance at OUT. Ma2 enters
    with its DC resistance for the operating point and its small-signal resistance, which is higher in
    triode, for the impedance."""
    vs = current * ma2["rds"]
    width = cell.ma1_width
    figures = {name: value * width for name, value in table(vg - vs, vo - vs).items()}
    z = equations.zin(frequency, figures["gm"], figures["cgs"], rg, rds=ma2["rds_ac"], gds=figures["gds"],
                      gmb=figures["gmb"], cgd=figures["cgd"], c_out=figures["cdb"] + c_out,
                      c_vg=figures["cgb"] + c_vg, c_mid=ma2["c_mid"], **(stage or {}))
    return z, figures


def ma2_figures(kit, corner, settings, fingers, vb=None):
    """Ma2 at its gate voltage: from the constant-gm bias if given, else where the termination_cell
    bench's ideal regulator puts it, at rds with Ma1's design current."""
    if vb is None:
        vb = ma2_gate(kit, corner, settings, fingers, settings.rds)
    rds = ma2_rds(kit, corner, settings, fingers, vb)
    width = settings.ma2_finger_w * fingers
    values = point(kit.device("nfet_01v8"), corner, kit.lmin, settings.ma2_finger_w)(vb, settings.ma1_current * rds)
    return {"vb": vb, "rds": rds, "rds_ac": 1 / (values["gds"] * width),
            "c_mid": (values["cgd"] + values["cdb"]) * width}


def band():
    return np.logspace(np.log10(BAND[0]), np.log10(BAND[1]), 400)


@dataclass
class Prediction:
    corner: str
    supply: float
    zout_ohm: list
    zin_100m_ohm: list
    zin_2g5_ohm: list
    rl_min_db: float
    rl_loaded_min_db: float
    share_pct: float
    gm_ms: list
    vg_v: list
    vo_v: list
    ma1_ma: list
    ma1_step_pct: float
    hold_ma: float
    rg_ohm: float
    k: float


def predict_cell(kit, corner, cell, settings, rg_l, imod=40e-3, supply=LASER_SUPPLY, vb=None, c_out=0.0, c_vg=0.0,
                 loaded=(0.5e-12, 0.1e-12), fixed_k=None, stage=None):
    """What the termination_cell bench measures at a corner: both held states, their impedance at the
    package plane, the least return loss over the band and the delivered share. Ma1's bulk capacitance
    to its gate (cgb) counts at VG, as the source of Ma2 and the substrate are AC ground."""
    table = point(kit.device("nfet_01v8"), corner, cell.ma1_l, cell.ma1_finger_w)
    ma2 = ma2_figures(kit, corner, settings, cell.fingers, vb)
    rds = ma2["rds"]
    rg = kit.resistor("res_high_po_5p73").value(rg_l, corner.res, corner.temp)
    k = fixed_k if fixed_k else equations.k_for(rg, Z0)
    held = held_states(table, corner, cell, settings, rg, rds, imod, supply, k)

    frequency = band()
    marks = np.array([100e6, 2.5e9])
    zout, zin_mark, zin_top, gm, rl, rl_loaded = [], [], [], [], [], []
    for vg, vo, current in zip(held.vg, held.vo, held.ma1):
        z, figures = zin_at(table, cell, rg, ma2, vg, vo, current, frequency, c_out, c_vg, stage)
        rl.append(equations.return_loss_db(equations.package_plane(z, frequency), Z0).min())
        z_loaded, _ = zin_at(table, cell, rg, ma2, vg, vo, current, frequency, c_out + loaded[0], c_vg + loaded[1],
                             stage)
        rl_loaded.append(equations.return_loss_db(equations.package_plane(z_loaded, frequency), Z0).min())
        z_marks, _ = zin_at(table, cell, rg, ma2, vg, vo, current, marks, c_out, c_vg, stage)
        zout.append(float(abs(equations.package_plane(z_marks, marks)[0])))
        zin_mark.append(float(abs(z_marks[0])))
        zin_top.append(float(abs(z_marks[1])))
        gm.append(figures["gm"] * 1e3)

    # Ma1's current in both states with VG held at its mean, as the bench's cost figure
    vg_mean = float(np.mean(held.vg))
    held_ma1 = [ma1_current(table, cell, vg_mean, vo, rds) for vo in held.vo]
    return Prediction(corner.name, supply, zout, zin_mark, zin_top, float(min(rl)), float(min(rl_loaded)),
                      100 * (held.laser[1] - held.laser[0]) / imod, gm, held.vg, held.vo,
                      [1e3 * value for value in held_ma1], 100 * (held_ma1[0] - held_ma1[1]) / held_ma1[0],
                      1e3 * held.hold, rg, k)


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


# termination sizing

def ma1_finger_for(kit, limits, settings, l, rg_l, vb_of):
    """Ma1's finger width that centres |Zout| at 100 MHz, over the corners, both states and every laser
    supply, in the window of row 1."""
    fingers = settings.replica_ratio * settings.replica_fingers
    centre = (limits.zout_min + limits.zout_max) / 2

    def error(finger_w):
        low, high = impedance_values(kit, limits, settings, Cell(l, finger_w, fingers), rg_l, vb_of)
        return (low[0] + high[0]) / 2 - centre
    low, high = settings.ma1_finger_range
    if error(low) * error(high) > 0:
        best = min((low, high), key=lambda value: abs(error(value)))
        raise SizingError(f"row termination_impedance: no Ma1 finger from {low} to {high} um centres |Zout| on "
                          f"{centre:g} ohm; best {error(best) + centre:.1f} ohm")
    finger_w = brentq(error, low, high, xtol=0.005)
    return round(finger_w / 0.05) * 0.05


def vg_capacitance(kit, limits, settings, cell, rg_l):
    """Everything at VG besides Ma1: the drains that hold it at DC, sized from the range that this Rg
    gives, the bias driver's cascode, and the servo input with the wiring."""
    cases = vg_range(kit, limits, settings, cell, rg_l)
    drains, drain_cap, span = vg_drains(kit, limits, settings, cases)
    total = drain_cap + bias_driver_cascode(kit, limits, settings, rg_l) + settings.vg_allowance
    return total, drains, span, cases


def choose_rg(kit, limits, settings, cell):
    """The least Rg whose delivered share, with k following Rg, holds row 3 with the steering margin at
    every corner and laser-supply limit. Its return loss must then hold row 2 with the stage's
    capacitance at OUT and VG, where the VG drains follow Rg through the current range."""
    resistor = kit.resistor("res_high_po_5p73")
    tt = nominal(limits)
    share_floor = limits.share_min + settings.share_margin_pct
    limits_of_supply = (settings.laser_supplies[0], settings.laser_supplies[-1])
    share = None
    for rg_nominal in settings.rg_grid:
        rg_l = resistor.length_for(rg_nominal, tt.res, tt.temp)
        share = min(predict_cell(kit, corner, cell, settings, rg_l, supply=supply).share_pct
                    for corner in crossings(kit, limits) for supply in limits_of_supply)
        if share >= share_floor:
            break
    if share < share_floor:
        raise SizingError(f"row delivered_current: no Rg up to {rg_nominal:.0f} ohm delivers "
                          f"{share_floor:.1f}% at every corner; best {share:.1f}%")

    c_vg = vg_capacitance(kit, limits, settings, cell, rg_l)[0]
    stage_rl = min(predict_cell(kit, corner, cell, settings, rg_l, supply=supply, c_out=settings.out_cap,
                                c_vg=c_vg).rl_min_db
                   for corner in crossings(kit, limits) for supply in settings.laser_supplies) - settings.extraction_rl_db
    if stage_rl < limits.return_loss_min:
        raise SizingError(f"row return_loss: Rg = {rg_nominal:.0f} ohm, the least that delivers {share_floor:.1f}%, "
                          f"leaves {stage_rl:.2f} dB with {settings.out_cap * 1e12:g} pF at OUT and "
                          f"{c_vg * 1e15:.0f} fF at VG after the extraction allowance; best {stage_rl:.2f} dB")
    return rg_nominal, rg_l, share, stage_rl


def impedance_values(kit, limits, settings, cell, rg_l, vb_of):
    """The least and greatest |Zout| at 100 MHz over the corners, both states and every laser supply,
    with Ma2 at the Rds that the constant-gm bias gives at each corner, plus the extraction allowance."""
    values = []
    for corner in crossings(kit, limits):
        for supply in settings.laser_supplies:
            prediction = predict_cell(kit, corner, cell, settings, rg_l, supply=supply, vb=vb_of[corner.name])
            values += [(value + settings.extraction_zout_ohm, corner.name, supply) for value in prediction.zout_ohm]
    return min(values), max(values)


def impedance_span(kit, limits, settings, cell, rg_l, vb_of):
    """Row 1 with room for mismatch."""
    low, high = impedance_values(kit, limits, settings, cell, rg_l, vb_of)
    window = (limits.zout_min + settings.mismatch_zout_ohm, limits.zout_max - settings.mismatch_zout_ohm)
    if low[0] < window[0] or high[0] > window[1]:
        worst = low if low[0] < window[0] else high
        raise SizingError(f"row termination_impedance: |Zout| reaches {worst[0]:.2f} ohm at {worst[1]}, laser supply "
                          f"{worst[2]} V, with the extraction allowance; it must stay within {window[0]:.1f} to "
                          f"{window[1]:.1f} ohm to leave room for mismatch; best {worst[0]:.2f} ohm")
    return low[0], high[0]


def ma2_gate(kit, corner, settings, fingers, rds):
    """VB that holds Ma2 at rds with Ma1's current through it."""
    table = point(kit.device("nfet_01v8"), corner, kit.lmin, settings.ma2_finger_w)
    width = settings.ma2_finger_w * fingers
    return table_vgs(table, settings.ma1_current / width, max(settings.ma1_current * rds, 0.02))


def ma2_rds(kit, corner, settings, fingers, vb):
    table = point(kit.device("nfet_01v8"), corner, kit.lmin, settings.ma2_finger_w)
    width = settings.ma2_finger_w * fingers

    def error(rds):
        vds = settings.ma1_current * rds
        return vds / drain_current(table, width, vb, vds) - rds
    return brentq(error, 0.5, 50, xtol=1e-5)


# DC current range at VG

def vg_range(kit, limits, settings, cell, rg_l):
    """Net current that must be fed into VG in each static state, over Imod, the laser-supply limits,
    the resistor corners and Imod 10% high. In a static state the servo holds VG at the replica gate
    and the replica drain follows OUT, so Ma1 carries its design current."""
    device = kit.device("nfet_01v8")
    resistor = kit.resistor("res_high_po_5p73")
    imods = [value * 1e-3 for value in limits.imod_ma] + [max(limits.imod_ma) * 1e-3 * settings.imod_high]
    cases = []
    for corner in crossings(kit, limits):
        table = point(device, corner, cell.ma1_l, cell.ma1_finger_w)
        stage = at_corner(settings, corner)
        for res in ("low", "high"):
            rg = resistor.value(rg_l, res, corner.temp)
            k = equations.k_for(rg, Z0)
            for supply in (settings.laser_supplies[0], settings.laser_supplies[-1]):
                for imod in imods:
                    for sink, bias in ((0.0, imod / k), (imod, 0.0)):
                        vo, vg = static_state(table, cell, stage, rg, settings.rds, sink, supply)
                        cases.append(dict(corner=corner.name, res=res, supply=supply, imod_ma=imod * 1e3,
                                          ma1_ma=stage.ma1_current * 1e3,
                                          state="on" if sink else "off", vg_v=vg, out_v=vo, rg_ohm=rg, k=k,
                                          feed_ma=(bias - (vo - vg) / rg) * 1e3))
    return cases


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


def vg_drains(kit, limits, settings, cases):
    """Sizes of the drains at VG at ss, 0 C and the lowest VDD, and their capacitance at VG at tt.
    The source into VG is one PMOS from VDD, because the headroom above VG does not hold a cascode. VG
    needs feeding only at the larger Imod settings, so the source is a copy of Imod, as large a share
    of it as the worst case needs. The sink is a cascoded NMOS, and only its cascode's drain is at VG."""
    nfet, pfet = kit.device("nfet_01v8"), kit.device("pfet_01v8")
    slow = Corner("ss_cold", "ss", 0.0, kit.vdd_min, "nom")
    tt = nominal(limits)
    feed_max = max(case["feed_ma"] for case in cases) * 1e-3
    feed_min = min(case["feed_ma"] for case in cases) * 1e-3
    vg_max = max(case["vg_v"] for case in cases)
    vg_min = min(case["vg_v"] for case in cases)

    # the source's share of Imod, and the sink that trims against it
    share = max(max(case["feed_ma"] / case["imod_ma"] for case in cases), 0.0) * settings.source_margin
    imod_max = max(case["imod_ma"] for case in cases) * 1e-3
    source = share * imod_max
    sink = max(share * case["imod_ma"] * 1e-3 - case["feed_ma"] * 1e-3 for case in cases)
    headroom = kit.vdd_min - vg_max - settings.headroom_margin
    drains = {}
    for name, device, current, vds in (("source", pfet, source, headroom), ("sink", nfet, sink, vg_min / 2)):
        if current <= 0:
            continue
        if vds < settings.least_vds:
            raise SizingError(f"VG sits at up to {vg_max:.2f} V, which leaves {vds:.2f} V for the {name} at VG "
                              f"with VDD at {kit.vdd_min} V; it needs {settings.least_vds} V (DR21)")
        width, vgs = size_drain(point(device, slow, settings.drain_l, 1.0), current, vds, settings.drain_gain)
        values = point(device, tt, settings.drain_l, 1.0)(vgs, vds)
        drains[name] = dict(width=width, current=current, vgs=vgs, vds=vds,
                            cap=(values["cgd"] + values["cdb"]) * width)
    if "source" in drains:
        drains["source"]["share"] = share
    return drains, sum(drain["cap"] for drain in drains.values()), (feed_min, feed_max)


def bias_driver_cascode(kit, limits, settings, rg_l):
    """Drain capacitance at VG of the bias driver's cascode, which carries Imod/k at Imod 10% high
    with Rg at its low corner, sized at ss, 0 C with half of VG across it."""
    nfet = kit.device("nfet_01v8")
    resistor = kit.resistor("res_high_po_5p73")
    tt = nominal(limits)
    slow = Corner("ss_cold", "ss", 0.0, kit.vdd_min, "nom")
    k_low = equations.k_for(resistor.value(rg_l, "low", 0.0), Z0)
    current = max(limits.imod_ma) * 1e-3 * settings.imod_high / k_low
    width, vgs = size_drain(point(nfet, slow, settings.drain_l, 1.0), current, 0.45, settings.drain_gain)
    values = point(nfet, tt, settings.drain_l, 1.0)(vgs, 0.45)
    return (values["cgd"] + values["cdb"]) * width


# constant-gm bias

def bias_point(kit, corner, bias, vdd=None):
    """VB, the branch current and the PMOS gate of the beta multiplier at a corner. Ms2's source sits
    at I RREF above its body."""
    nfet, pfet = kit.device("nfet_01v8"), kit.device("pfet_01v8")
    vdd = corner.vdd if vdd is None else vdd
    ms1, ms2, mp = bias["ms1"], bias["ms2"], bias["mp2"]
    rref = bias["rref_ohm"]
    table1 = point(nfet, corner, ms1["l_um"], ms1["finger_w_um"])
    table2 = point(nfet, corner, ms2["l_um"], ms2["finger_w_um"])
    mirror = point(pfet, corner, mp["l_um"], mp["finger_w_um"])
    width1 = ms1["finger_w_um"] * ms1["fingers"]
    width2 = ms2["finger_w_um"] * ms2["fingers"]
    width_p = mp["finger_w_um"] * mp["fingers"]

    def mirror_vsg(current):
        # MP2 is diode-connected, so its vsd is its vsg
        return brentq(lambda vsg: mirror(vsg, vsg)["id"] * width_p - current, 0.02, 1.8, xtol=1e-6)

    def error(vb):
        current = drain_current(table1, width1, vb, vb)
        source = current * rref
        drain = vdd - mirror_vsg(current)
        return drain_current(table2, width2, vb - source, drain - source, vsb=source) - current

    grid = np.arange(0.45, 1.6, 0.02)
    values = [error(vb) for vb in grid]
    for low, high, first, second in zip(grid, grid[1:], values, values[1:]):
        if first > 0 >= second:
            vb = brentq(error, low, high, xtol=1e-6)
            current = drain_current(table1, width1, vb, vb)
            return vb, current, vdd - mirror_vsg(current)
    raise SizingError(f"constant-gm bias: no operating point at {corner.name} with RREF = {rref:g} ohm")


def size_bias(kit, limits, settings, fingers):
    """Ms1, Ms2, the PMOS mirror, RREF and the start-up, with RREF chosen so that Ma2 shows rds at tt."""
    tt = nominal(limits)
    nfet, pfet = kit.device("nfet_01v8"), kit.device("pfet_01v8")

    def device(model, l, finger_w, count):
        return {"model": model, "l_um": l, "finger_w_um": finger_w, "fingers": count}
    bias = {"a": float(settings.bias_a), "rref_ohm": 0.0, "current_ua": 0.0,
            "ms1": device(nfet.model, settings.bias_l, settings.bias_finger_w, settings.bias_fingers),
            "ms2": device(nfet.model, settings.bias_l, settings.bias_finger_w, settings.bias_fingers * settings.bias_a),
            "msu1": device(pfet.model, 1.0, 1.0, 1),
            "msu2": device(nfet.model, 0.5, 1.0, 2),
            "msu3": device(nfet.model, 0.5, 1.0, 1)}

    # the mirror at Ms1's current for the VB that Ma2 needs
    vb = ma2_gate(kit, tt, settings, fingers, settings.rds)
    ms1 = bias["ms1"]
    current = drain_current(point(nfet, tt, ms1["l_um"], ms1["finger_w_um"]), ms1["finger_w_um"] * ms1["fingers"], vb, vb)
    density = point(pfet, tt, settings.mirror_l, settings.mirror_finger_w)(settings.mirror_vsg, settings.mirror_vsg)["id"]
    mirror_fingers = max(1, int(round(current / density / settings.mirror_finger_w)))
    bias["mp1"] = device(pfet.model, settings.mirror_l, settings.mirror_finger_w, mirror_fingers)
    bias["mp2"] = device(pfet.model, settings.mirror_l, settings.mirror_finger_w, mirror_fingers)

    # RREF for that VB, then the nearest E96 value
    def error(rref):
        bias["rref_ohm"] = rref
        return bias_point(kit, tt, bias)[0] - vb
    trials = []
    for rref in np.logspace(2.3, 4.7, 25):
        try:
            trials.append((rref, error(rref)))
        except SizingError:
            continue
    brackets = [(low, high) for (low, first), (high, second) in zip(trials, trials[1:]) if first >= 0 >= second]
    if not brackets:
        closest = min(trials, key=lambda trial: abs(trial[1]), default=(0, float("nan")))
        raise SizingError(f"constant-gm bias: no RREF from 200 ohm to 50 kohm puts VB at {vb:.3f} V for Ma2's "
                          f"{settings.rds} ohm at tt; best {vb + closest[1]:.3f} V")
    rref = brentq(error, *brackets[0], xtol=0.5)
    decade = 10 ** np.floor(np.log10(rref / 100))
    bias["rref_ohm"] = float(E96[np.argmin(abs(E96 * decade - rref))] * decade)
    bias["current_ua"] = round(bias_point(kit, tt, bias)[1] * 1e6, 1)
    return bias


def check_bias(kit, limits, settings, bias, fingers):
    """Ma2's Rds, VB and the mirror's headroom at every corner, and the start-up's resting node."""
    nfet, pfet = kit.device("nfet_01v8"), kit.device("pfet_01v8")
    points = {}
    for corner in crossings(kit, limits):
        vb, current, gate = bias_point(kit, corner, bias)
        mp = bias["mp1"]
        values = point(pfet, corner, mp["l_um"], mp["finger_w_um"])(corner.vdd - gate, max(corner.vdd - vb, 0.02))
        vdsat = 2 * values["id"] / values["gm"]
        if corner.vdd - vb < vdsat + settings.headroom_margin:
            raise SizingError(f"constant-gm bias at {corner.name}: VB = {vb:.3f} V leaves {corner.vdd - vb:.3f} V "
                              f"for MP1, which needs {vdsat + settings.headroom_margin:.3f} V")

        # start-up: once VB is up, MSU2 must hold SU low against MSU1 so that MSU3 lets go of PG
        pull_down = point(nfet, corner, bias["msu2"]["l_um"], bias["msu2"]["finger_w_um"])
        pull_up = point(pfet, corner, bias["msu1"]["l_um"], bias["msu1"]["finger_w_um"])
        up_width = bias["msu1"]["finger_w_um"] * bias["msu1"]["fingers"]
        down_width = bias["msu2"]["finger_w_um"] * bias["msu2"]["fingers"]
        su = brentq(lambda node: drain_current(pull_down, down_width, vb, node)
                    - drain_current(pull_up, up_width, corner.vdd, corner.vdd - node), 0.0, corner.vdd, xtol=1e-6)
        switch = point(nfet, corner, bias["msu3"]["l_um"], bias["msu3"]["finger_w_um"])
        leak = drain_current(switch, bias["msu3"]["finger_w_um"] * bias["msu3"]["fingers"], su, gate)
        if leak > 0.01 * current:
            raise SizingError(f"constant-gm start-up at {corner.name}: MSU3 still draws {leak * 1e6:.1f} uA "
                              f"with SU at {su:.3f} V")
        points[corner.name] = dict(vb_v=vb, current_ua=current * 1e6, rds_ohm=ma2_rds(kit, corner, settings, fingers, vb),
                                   su_v=su)
    return points


# the whole sizing

def size(kit_name, limits_path, settings=None, report=print, keep_going=False):
    settings = settings or Settings()
    kit = kits.load(kit_name)
    limits = read_limits(limits_path)
    resistor = kit.resistor("res_high_po_5p73")
    tt = nominal(limits)
    fingers = settings.replica_ratio * settings.replica_fingers

    # the constant-gm bias first, because Ma2's Rds at each corner enters row 1
    bias = size_bias(kit, limits, settings, fingers)
    bias_points = check_bias(kit, limits, settings, bias, fingers)
    vb_of = {name: values["vb_v"] for name, values in bias_points.items()}
    settings = stage_settings(settings, bias_points)
    least = min(settings.ma1_ratio.values())
    report(f"constant-gm bias: {least * 100:.1f} to 100% of its largest current over the corners, and Ma1's "
           f"stage current with it")

    # Ma1's length: the longest that holds rows 1, 2 and 3, because a longer Ma1 moves less between the states
    chosen, last_error = None, None
    for l in sorted(settings.ma1_lengths, reverse=True):
        rg_l = resistor.length_for(160.0, tt.res, tt.temp)
        try:
            for _ in range(2):
                cell = Cell(l, ma1_finger_for(kit, limits, settings, l, rg_l, vb_of), fingers)
                rg_nominal, rg_l, share, stage_rl = choose_rg(kit, limits, settings, cell)
            zout_span = impedance_span(kit, limits, settings, cell, rg_l, vb_of)
        except SizingError as error:
            report(f"Ma1 L = {l} um: {error}")
            last_error = error
            continue
        cell = Cell(l, cell.ma1_finger_w, fingers, rg_l, rg_nominal)
        chosen = (cell, rg_nominal, rg_l, share, stage_rl, zout_span)
        report(f"Ma1 L = {l} um: finger {cell.ma1_finger_w:g} um, Rg {rg_nominal:.0f} ohm, least share {share:.1f}%, "
               f"stage return loss {stage_rl:.2f} dB, |Zout| {zout_span[0]:.1f} to {zout_span[1]:.1f} ohm")
        break
    if chosen is None:
        raise last_error
    cell, rg_nominal, rg_l, share, stage_rl, zout_span = chosen
    c_vg, drains, span, cases = vg_capacitance(kit, limits, settings, cell, rg_l)

    # the switch pair, against OUT low of the chosen cell
    from . import switch_pair
    pair, pair_checks = switch_pair.size(kit, limits, settings, Cell(cell.ma1_l, cell.ma1_finger_w, cell.fingers,
                                                                     rg_l, rg_nominal), report=report)

    rg_tt = resistor.value(rg_l, tt.res, tt.temp)
    predictions = {corner.name: predict_cell(kit, corner, cell, replace(settings, ma1_ratio={}), rg_l)
                   for corner in limits.corners}
    result = dict(kit=kit, limits=limits, settings=settings, cell=cell, rg_l=rg_l, rg_ohm=rg_tt,
                  k=equations.k_for(rg_tt, Z0), share=share, stage_rl=stage_rl, zout_span=zout_span, c_vg=c_vg,
                  drains=drains, span=span,
                  cases=cases, bias=bias, bias_points=bias_points, predictions=predictions,
                  switch_pair=pair, switch_checks=pair_checks)

    # the rest of the stage, and its own checks
    from . import stage
    result.update(stage.size(kit, limits, settings, cell, result, report=report, keep_going=keep_going))
    for name, message in result["unmet"].items():
        report(f"unmet, {name}: {message}")
    return result


# design.toml

def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return f"{int(value)}"
    return f"{float(value):.6g}"


def _tables(name, values):
    """A cell's table: its figures, then a sub-table for each device, resistor and capacitor. Checks and
    predictions stay out of it."""
    lines = [f"[{name}]"]
    lines += [f"{key} = {_value(value)}" for key, value in values.items()
              if not isinstance(value, (dict, list, tuple))]
    lines.append("")
    for key, value in values.items():
        if isinstance(value, dict) and key not in ("checks", "predicted", "vg_load"):
            lines += [f"[{name}.{key}]"] + [f"{field} = {_value(item)}" for field, item in value.items()] + [""]
    return lines


def _device(table):
    return (f'model = "{table["model"]}"\nl_um = {table["l_um"]:g}\n'
            f'finger_w_um = {table["finger_w_um"]:g}\nfingers = {table["fingers"]}\n')


def design_toml(result, command):
    """The design file, with the sizes first and the tool's predictions after them."""
    kit, settings, cell = result["kit"], result["settings"], result["cell"]
    bias = result["bias"]
    n_model = kit.device("nfet_01v8").model
    ma1 = {"model": n_model, "l_um": cell.ma1_l, "finger_w_um": cell.ma1_finger_w, "fingers": cell.fingers}
    ma2 = {"model": n_model, "l_um": kit.lmin, "finger_w_um": settings.ma2_finger_w, "fingers": cell.fingers}
    resistor = kit.resistor("res_high_po_5p73")
    lines = [f"# generated by {command}; do not edit",
             f'kit = "{kit.name}"',
             "",
             "[termination]",
             f"z0_ohm = {Z0:g}",
             f"k = {round(result['k'], 2):g}",
             f"replica_ratio = {settings.replica_ratio}",
             f"ma1_current_ma = {settings.ma1_current * 1e3:g}",
             f"rds_ohm = {settings.rds:g}",
             f"rg_ohm = {round(result['rg_ohm'], 1):g}",
             "",
             "[termination.ma1]", _device(ma1),
             "[termination.ma2]", _device(ma2),
             "[termination.replica]", f"fingers = {settings.replica_fingers}", "",
             "[termination.rg]",
             f'model = "{resistor.model}"',
             f"w_um = {resistor.width:g}",
             f"l_um = {round(result['rg_l'], 2):g}",
             "",
             "[constant_gm]",
             f"a = {bias['a']:g}",
             f"rref_ohm = {bias['rref_ohm']:g}",
             f"current_ua = {bias['current_ua']:g}",
             ""]
    for name in ("ms1", "ms2", "mp1", "mp2", "msu1", "msu2", "msu3"):
        lines += [f"[constant_gm.{name}]", _device(bias[name])]

    pair = result["switch_pair"]
    lines += ["[switch_pair]",
              f"imset_ratio = {pair['imset_ratio']}",
              f"vihref_ratio = {pair['vihref_ratio']}",
              f"tail_target_v = {pair['tail_target_v']:g}",
              ""]
    for name in ("switch", "tail", "reference_switch", "reference_tail", "vihref_switch", "vihref_tail",
                 "vihref_mirror"):
        lines += [f"[switch_pair.{name}]", _device(pair[name])]
    level = pair["level"]
    lines += ["[switch_pair.level]", f'model = "{level["model"]}"', f"w_um = {level['w_um']:g}",
              f"l_um = {level['l_um']:g}", ""]

    # the stage's other cells
    for name in ("replica", "vg_sink", "servo_amp", "bias_driver"):
        lines += _tables(name, result[name])

    # what the tool predicts, for the proof tests and the notes
    lines += ["# Predictions. Per corner, the cell as the termination_cell bench holds it, with Ma2 at rds_ohm",
              "# from the bench's regulator; bias_ figures are the constant-gm bias's own VB and Ma2 Rds.",
              "[predicted]",
              f"vg_capacitance_ff = {result['c_vg'] * 1e15:.1f}",
              f"vg_feed_min_ma = {result['span'][0] * 1e3:.2f}",
              f"vg_feed_max_ma = {result['span'][1] * 1e3:.2f}",
              f"stage_rl_min_db = {result['stage_rl']:.2f}",
              f"share_min_pct = {result['share']:.2f}",
              ""]
    load = result["vg_load"]
    lines += ["[predicted.vg_load]"]
    lines += [f"{part}_ff = {value[0] * 1e15:.1f}" for part, value in load["parts"].items()]
    lines += [f"capacitance_ff = {load['capacitance'] * 1e15:.1f}",
              f"shunt_ohm = {1 / load['conductance']:.0f}", ""]
    if result["unmet"]:
        lines += ["# figures of the whole stage that miss, written with --record-unmet", "[unmet]"]
        lines += [f'{name} = "{message}"' for name, message in result["unmet"].items()] + [""]
    for name, drain in result["drains"].items():
        lines += [f"[predicted.vg_{name}]",
                  f"width_um = {drain['width']:.2f}", f"current_ma = {drain['current'] * 1e3:.3f}",
                  f"capacitance_ff = {drain['cap'] * 1e15:.1f}", ""]
    for name, prediction in result["predictions"].items():
        point = result["bias_points"][name]
        lines += [f"[predicted.{name}]",
                  f"zout_100m_ohm = [{prediction.zout_ohm[0]:.2f}, {prediction.zout_ohm[1]:.2f}]",
                  f"zin_2g5_ohm = [{prediction.zin_2g5_ohm[0]:.2f}, {prediction.zin_2g5_ohm[1]:.2f}]",
                  f"gm_ma1_ms = [{prediction.gm_ms[0]:.2f}, {prediction.gm_ms[1]:.2f}]",
                  f"rl_min_db = {prediction.rl_min_db:.2f}",
                  f"rl_loaded_min_db = {prediction.rl_loaded_min_db:.2f}",
                  f"share_pct = {prediction.share_pct:.2f}",
                  f"ma1_step_pct = {prediction.ma1_step_pct:.2f}",
                  f"hold_ma = {prediction.hold_ma:.3f}",
                  f"out_v = [{prediction.vo_v[0]:.3f}, {prediction.vo_v[1]:.3f}]",
                  f"vg_v = [{prediction.vg_v[0]:.3f}, {prediction.vg_v[1]:.3f}]",
                  f"rg_ohm = {prediction.rg_ohm:.1f}",
                  f"bias_vb_v = {point['vb_v']:.4f}",
                  f"bias_current_ua = {point['current_ua']:.1f}",
                  f"bias_ma2_rds_ohm = {point['rds_ohm']:.3f}",
                  f"switch_out_low_v = {pair['out_low_v']:.3f}",
                  f"switch_tail_v = {result['switch_checks'][name]['tail_v']:.3f}",
                  f"switch_vihref_v = {result['switch_checks'][name]['vihref_v']:.3f}"]
        staged = result["stage_predictions"][name]
        lines += [f"stage_ma1_ma = {settings.ma1_current * settings.ma1_ratio.get(name, 1.0) * 1e3:.2f}",
                  f"stage_zout_100m_ohm = [{staged.zout_ohm[0]:.2f}, {staged.zout_ohm[1]:.2f}]",
                  f"stage_rl_min_db = {staged.rl_min_db:.2f}",
                  f"stage_share_pct = {staged.share_pct:.2f}",
                  f"stage_out_v = [{staged.vo_v[0]:.3f}, {staged.vo_v[1]:.3f}]",
                  f"stage_vg_v = [{staged.vg_v[0]:.3f}, {staged.vg_v[1]:.3f}]"]
        for cell, values in (("servo", result["servo_amp"]["predicted"]), ("driver", result["bias_driver"]["predicted"])):
            lines += [f"{cell}_{key} = {_value(value)}" for key, value in values.get(name, {}).items()
                      if isinstance(value, (int, float))]
        lines.append("")
    return "\n".join(lines)
