"""Sizing of the termination cell: Ma1, Ma2 and Rg at the corners, and what its bench measures."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq, root

from . import equations
from .corners import (LASER_FORWARD, LASER_OHM, LASER_SUPPLY, Z0, Corner, SizingError, at_corner, band,
                      crossings, drain_current, nominal, point, size_drain, table_vgs)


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
