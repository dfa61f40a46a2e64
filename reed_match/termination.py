"""Sizing of the termination cell: Ma1, Ma2, Rg, Cc and Rbias at the corners, and what its bench measures."""

import math
import numbers
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from . import equations
from .corners import (LASER_FORWARD, LASER_OHM, LASER_SUPPLY, Z0, SizingError, at_corner, band, crossings,
                      drain_current, mim_farad, mim_units, nominal, point, table_vgs)

RG = "res_high_po_5p73"
RBIAS = "res_xhigh_po_0p35"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MARKS = np.array([1e6, 100e6, 2.5e9])


@dataclass
class Cell:
    """The termination cell as the sizing sees it."""
    ma1_l: float
    ma1_finger_w: float
    fingers: int
    rg_l: float = 0.0
    rg: float = 160.0
    cc_side: float = 0.0
    cc_units: int = 1
    rbias_l: float = 0.0
    kfac: float = 1.0

    @property
    def ma1_width(self):
        return self.ma1_finger_w * self.fingers


def cell_of(design):
    """The sizing's view of a design file's termination cell."""
    termination = design["termination"]
    ma1, cc = termination["ma1"], termination["cc"]
    kfac = termination["k"] / equations.k_for(termination["rg_ohm"], termination["z0_ohm"])
    return Cell(ma1["l_um"], ma1["finger_w_um"], ma1["fingers"], termination["rg"]["l_um"], termination["rg_ohm"],
                cc["w_um"], cc["multiplier"], termination["rbias"]["l_um"], kfac)


def coupling(kit, limits, settings):
    """Cc as square MIM units no larger than the kit allows, and Rbias's length, for their values at tt."""
    tt = nominal(limits)
    side, units = mim_units(settings.cc, settings.cc_unit_max, tt.res)
    rbias_l = round(kit.resistor(RBIAS).length_for(settings.rbias, tt.res, tt.temp), 2)
    return side, units, rbias_l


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
    """The two static states with VGB held where Ma1's mean current is its design value, as the
    termination_cell bench holds them. Cc is open at DC, so VG sits at VGB in both."""
    vgb: float
    vo: list
    vc: list
    ma1: list
    laser: list
    k: float


def held_states(table, corner, cell, settings, rg, rds, imod, supply, k):
    """VGB and both static states. OUT carries the laser's current less Ma1's, the switch's and, with
    the switch off, the bias driver's Imod/k through Rg, which sets VC that far under OUT."""
    current = settings.ma1_current
    laser = supply - LASER_FORWARD
    sinks, biases = (0.0, imod), (imod / k, 0.0)

    def state(vgb, sink, bias):
        # Ma1's current fixes OUT through the laser's 25 ohm, so one unknown is enough
        def error(ma1):
            vo = laser - LASER_OHM * (ma1 + sink + bias)
            return drain_current(table, cell.ma1_width, vgb - ma1 * rds, vo - ma1 * rds) - ma1
        top = laser / LASER_OHM - sink - bias
        if top <= 0 or error(top) > 0:
            raise SizingError(f"termination at {corner.name}: the laser supply of {supply} V cannot carry "
                              f"{(sink + bias) * 1e3:.1f} mA and Ma1 with VGB at {vgb:.3f} V")
        ma1 = brentq(error, 0.0, top, xtol=1e-10)
        return laser - LASER_OHM * (ma1 + sink + bias), ma1

    def mean_error(vgb):
        return np.mean([state(vgb, sink, bias)[1] for sink, bias in zip(sinks, biases)]) - current
    vgb = brentq(mean_error, 0.3, 1.8, xtol=1e-7)
    states = [state(vgb, sink, bias) for sink, bias in zip(sinks, biases)]
    vo = [level for level, _ in states]
    return Held(vgb, vo, [level - rg * bias for level, bias in zip(vo, biases)], [ma1 for _, ma1 in states],
                [(laser - level) / LASER_OHM for level in vo], k)


# small signal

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


def network(kit, corner, cell, table, ma2, vg, vo, current, rg, c_out=0.0, c_vc=0.0, c_vg=0.0, stage=None):
    """The small-signal elements of the cell at one state, for the equations. Ma1's bulk capacitance
    to its gate (cgb) counts at VG, as the source of Ma2 and the substrate are AC ground."""
    vs = current * ma2["rds"]
    figures = {name: value * cell.ma1_width for name, value in table(vg - vs, vo - vs).items()}
    elements = dict(gm=figures["gm"], cgs=figures["cgs"], rg=rg, rds=ma2["rds_ac"], gds=figures["gds"],
                    gmb=figures["gmb"], cgd=figures["cgd"], c_out=figures["cdb"] + c_out,
                    c_vg=figures["cgb"] + c_vg, c_mid=ma2["c_mid"],
                    cc=mim_farad(cell.cc_side, cell.cc_side, cell.cc_units, corner.res),
                    rbias=kit.resistor(RBIAS).value(cell.rbias_l, corner.res, corner.temp), c_vc=c_vc)
    elements.update(stage or {})
    return elements, figures


def swing_terms(elements, frequency=100e6):
    """Ma1's current per ampere switched as a + b/k: its part with the bias driver off, and the bias
    driver's part per unit of 1/k. The swing is linear in 1/k, so two solves give both."""
    _, ma1_none = equations.ac_share(frequency, k=1e12, z0=Z0, **elements)
    _, ma1_one = equations.ac_share(frequency, k=1.0, z0=Z0, **elements)
    return ma1_none, ma1_one - ma1_none


def null_k(elements_by_state):
    """The k that nulls Ma1's mean current swing under data: the least |a + b/k| over the states' mean."""
    terms = [swing_terms(elements) for elements in elements_by_state]
    a = np.mean([term[0] for term in terms])
    b = np.mean([term[1] for term in terms])
    inverse = -(a * np.conj(b)).real / abs(b) ** 2
    return 1 / inverse


# what the bench measures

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
    ma1_ac_pct: float
    gm_ms: list
    vgb_v: float
    vo_v: list
    vc_v: list
    ma1_ma: list
    ma1_step_pct: float
    rg_ohm: float
    k: float
    zout_1m_ohm: float
    zout_30_hz: float
    coupling_hz: float


def predict_cell(kit, corner, cell, settings, rg_l, imod=40e-3, supply=LASER_SUPPLY, vb=None, c_out=0.0, c_vc=0.0,
                 c_vg=0.0, loaded=(0.0, 0.0), fixed_k=None, stage=None):
    """What the termination_cell bench measures at a corner: both held states, their impedance at the
    package plane, the least return loss over the band with and without the loaded variant's
    capacitance at OUT and VC, the AC share at 100 MHz with k following Rg, and where the coupling of
    VG through Cc fades at the bottom of the band."""
    table = point(kit.device("nfet_01v8"), corner, cell.ma1_l, cell.ma1_finger_w)
    ma2 = ma2_figures(kit, corner, settings, cell.fingers, vb)
    rg = kit.resistor(RG).value(rg_l, corner.res, corner.temp)
    k = fixed_k if fixed_k else cell.kfac * equations.k_for(rg, Z0)
    held = held_states(table, corner, cell, settings, rg, ma2["rds"], imod, supply, k)

    frequency = band()
    low = np.logspace(4, 8, 201)
    zout, zin_mark, zin_top, gm, rl, rl_loaded, shares, swings, zout_1m, zout_30 = ([] for _ in range(10))
    for vo, current in zip(held.vo, held.ma1):
        elements, figures = network(kit, corner, cell, table, ma2, held.vgb, vo, current, rg, c_out, c_vc, c_vg,
                                    stage)
        z = equations.zin(frequency, **elements)
        rl.append(equations.return_loss_db(equations.package_plane(z, frequency), Z0).min())
        loaded_elements = dict(elements, c_out=elements["c_out"] + loaded[0], c_vc=elements["c_vc"] + loaded[1])
        z_loaded = equations.zin(frequency, **loaded_elements)
        rl_loaded.append(equations.return_loss_db(equations.package_plane(z_loaded, frequency), Z0).min())
        z_marks = equations.zin(MARKS, **elements)
        zout.append(float(abs(equations.package_plane(z_marks, MARKS)[1])))
        zin_mark.append(float(abs(z_marks[1])))
        zin_top.append(float(abs(z_marks[2])))
        zout_1m.append(float(abs(z_marks[0])))
        over = low[np.abs(equations.zin(low, **elements)) > 30]
        zout_30.append(float(over.max()) if over.size else 0.0)
        share, swing = equations.ac_share(100e6, k=k, z0=Z0, **elements)
        shares.append(abs(share))
        swings.append(abs(swing))
        gm.append(figures["gm"] * 1e3)

    # coupling corner: where VG's share of VC falls to 1/sqrt(2) of its mid-band value, in the off state
    elements, _ = network(kit, corner, cell, table, ma2, held.vgb, held.vo[0], held.ma1[0], rg, c_out, c_vc, c_vg,
                          stage)
    corner_hz = coupling_corner(elements)
    return Prediction(corner.name, supply, zout, zin_mark, zin_top, float(min(rl)), float(min(rl_loaded)),
                      100 * float(np.mean(shares)), 100 * float(np.mean(swings)), gm, held.vgb, held.vo, held.vc,
                      [1e3 * value for value in held.ma1], 100 * (held.ma1[0] - held.ma1[1]) / held.ma1[0],
                      rg, k, max(zout_1m), max(zout_30), corner_hz)


def coupling_corner(elements):
    """The frequency at which VG follows VC by 1/sqrt(2) of its mid-band share, with VC driven and OUT
    held, which is near 1/(2 pi Rbias (Cc + Cgs))."""
    frequency = np.logspace(3, 9, 601)
    rbias, cc = elements["rbias"], elements["cc"]
    s = 2j * np.pi * frequency
    # VG: Cc from VC, Rbias and its own capacitance to ground, and Ma1's gate with its source following
    gate = elements["cgs"] / (1 + elements["gm"] * elements["rds"]) + elements["cgd"] + elements["c_vg"]
    ratio = np.abs(s * cc / (s * (cc + gate) + 1 / rbias))
    top = ratio[-1]
    return float(np.interp(top / np.sqrt(2), ratio, frequency))


# termination sizing

def kfac_for(kit, limits, settings, cell, rg_l, imod=40e-3):
    """k over 1 + Rg/Z0 at tt that nulls Ma1's mean current swing at 100 MHz, in two passes because k
    moves the off state's OUT level through Rg."""
    tt = nominal(limits)
    table = point(kit.device("nfet_01v8"), tt, cell.ma1_l, cell.ma1_finger_w)
    ma2 = ma2_figures(kit, tt, settings, cell.fingers)
    rg = kit.resistor(RG).value(rg_l, tt.res, tt.temp)
    k = cell.kfac * equations.k_for(rg, Z0)
    for _ in range(2):
        held = held_states(table, tt, cell, settings, rg, ma2["rds"], imod, LASER_SUPPLY, k)
        elements = [network(kit, tt, cell, table, ma2, held.vgb, vo, current, rg)[0]
                    for vo, current in zip(held.vo, held.ma1)]
        k = null_k(elements)
    kfac = k / equations.k_for(rg, Z0)
    low, high = settings.kfac_range
    if not low <= kfac <= high:
        raise SizingError(f"termination: the k that nulls Ma1's swing is {kfac:.3f} times 1 + Rg/Z0, outside "
                          f"{low} to {high}; best {kfac:.3f}")
    return round(kfac, 4)


def ma1_finger_for(kit, limits, settings, cell, vb_of):
    """Ma1's finger width that centres |Zout| at 100 MHz, over the corners, both states and every laser
    supply, in the window of row 1."""
    centre = (limits.zout_min + limits.zout_max) / 2

    def error(finger_w):
        low, high = impedance_values(kit, limits, settings, replace(cell, ma1_finger_w=finger_w), cell.rg_l, vb_of)
        return (low[0] + high[0]) / 2 - centre
    low, high = settings.ma1_finger_range
    if error(low) * error(high) > 0:
        best = min((low, high), key=lambda value: abs(error(value)))
        raise SizingError(f"row termination_impedance: no Ma1 finger from {low} to {high} um centres |Zout| on "
                          f"{centre:g} ohm; best {error(best) + centre:.1f} ohm")
    finger_w = brentq(error, low, high, xtol=0.005)
    return round(finger_w / 0.05) * 0.05


def plates(settings, cell, cap="nom"):
    """Cc's bottom plate with the wiring at VC, and its top plate with the wiring at VG."""
    cc = mim_farad(cell.cc_side, cell.cc_side, cell.cc_units, cap)
    return cc * settings.plate_bottom + settings.vc_wiring, cc * settings.plate_top + settings.vg_wiring


def choose_rg(kit, limits, settings, cell):
    """The least Rg whose AC share, with k trimmed at tt and following Rg, holds row 3 with the steering
    margin at every corner and laser-supply limit. Its return loss must then hold row 2 with the
    switch drain at OUT, Cc's plates and the wiring, and the rest of VC's budget at VC."""
    resistor = kit.resistor(RG)
    tt = nominal(limits)
    share_floor = limits.share_min + settings.share_margin_pct
    limits_of_supply = (min(settings.laser_supplies), max(settings.laser_supplies))
    share = None
    for rg_nominal in settings.rg_grid:
        rg_l = resistor.length_for(rg_nominal, tt.res, tt.temp)
        trial = replace(cell, rg_l=rg_l, rg=rg_nominal)
        trial = replace(trial, kfac=kfac_for(kit, limits, settings, trial, rg_l))
        share = min(predict_cell(kit, corner, trial, settings, rg_l, supply=supply).share_pct
                    for corner in crossings(kit, limits) for supply in limits_of_supply)
        if share >= share_floor:
            break
    if share < share_floor:
        raise SizingError(f"row delivered_current: no Rg up to {rg_nominal:.0f} ohm delivers "
                          f"{share_floor:.1f}% at every corner; best {share:.1f}%")

    c_vc, c_vg = plates(settings, trial)
    stage_rl = min(predict_cell(kit, corner, trial, settings, rg_l, supply=supply, c_out=settings.out_cap,
                                c_vc=settings.vc_budget, c_vg=c_vg).rl_min_db
                   for corner in crossings(kit, limits) for supply in settings.laser_supplies) - settings.extraction_rl_db
    if stage_rl < limits.return_loss_min:
        raise SizingError(f"row return_loss: Rg = {rg_nominal:.0f} ohm, the least that delivers {share_floor:.1f}%, "
                          f"leaves {stage_rl:.2f} dB with {settings.out_cap * 1e12:g} pF at OUT and "
                          f"{settings.vc_budget * 1e15:.0f} fF at VC after the extraction allowance; "
                          f"best {stage_rl:.2f} dB")
    return trial, share, stage_rl


def out_capacitance(kit, limits, settings, cell, switch_drain, c_vc):
    """The MIM capacitor at OUT, on a grid from nothing, that lifts the least return loss over the
    corners and laser supplies to row 2 after the extraction allowance, with switch A's drain and VC's
    load in place. Capacitance at OUT cancels part of the inductive rise of Zin and the bond wire."""
    _, c_vg = plates(settings, cell)
    mim = 0.0
    while True:
        rl = min(predict_cell(kit, corner, cell, settings, cell.rg_l, supply=supply, c_out=switch_drain + mim,
                              c_vc=c_vc, c_vg=c_vg).rl_min_db
                 for corner in crossings(kit, limits) for supply in settings.laser_supplies)
        rl -= settings.extraction_rl_db
        if rl >= limits.return_loss_min:
            return mim, rl
        if switch_drain + mim + settings.out_mim_step > settings.out_cap_max + 1e-15:
            raise SizingError(f"row return_loss: {(switch_drain + mim) * 1e12:.2f} pF at OUT leaves {rl:.2f} dB "
                              f"after the extraction allowance, and more would pass the "
                              f"{settings.out_cap_max * 1e12:g} pF allowed; best {rl:.2f} dB")
        mim += settings.out_mim_step


def out_mim(settings, farad):
    """The MIM capacitor at OUT as square units no larger than the kit allows, or None for none."""
    if farad <= 0:
        return None
    side, units = mim_units(farad, settings.cc_unit_max)
    return {"model": MIM_MODEL, "w_um": side, "l_um": side, "multiplier": units}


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


def held_everywhere(kit, limits, settings, cell, supply, imod, fixed_k=None):
    """Both static states at every corner the sizing covers and both resistor corners, with Ma1 at the
    stage's current and k following Rg or fixed, as (corner name, resistor corner, held states)."""
    resistor = kit.resistor(RG)
    for corner in crossings(kit, limits):
        table = point(kit.device("nfet_01v8"), corner, cell.ma1_l, cell.ma1_finger_w)
        stage = at_corner(settings, corner)
        ma2 = ma2_figures(kit, corner, stage, cell.fingers)
        for res in ("low", "high"):
            rg = resistor.value(cell.rg_l, res, corner.temp)
            k = fixed_k or cell.kfac * equations.k_for(rg, Z0)
            yield corner.name, res, held_states(table, corner, cell, stage, rg, ma2["rds"], imod, supply, k)


def out_low(kit, limits, settings, cell, supply, imod):
    """The least OUT level with switch A on at imod and the laser supply given, with VGB holding Ma1's
    mean current as the servo does, and where it falls."""
    levels = [(held.vo[1], name, res) for name, res, held in held_everywhere(kit, limits, settings, cell, supply, imod)]

    # every level is judged before the least is taken, because min() passes over a NaN that is not first
    for level, name, res in levels:
        if isinstance(level, bool) or not isinstance(level, numbers.Real):
            shown = repr(level)
        elif not math.isfinite(level):
            shown = f"{level:.3f}"
        else:
            continue
        raise SizingError(f"OUT low of {shown} V ({name}, resistors {res}, laser supply {supply} V) is no level to "
                          f"size the switches on")
    return min(levels, key=lambda level: level[0])


def vc_low(kit, limits, settings, cell, supply, imod, fixed_k=None):
    """VC's least level with the bias driver pulling (switch A off), by corner name, over the resistor
    corners, at imod and the laser supply given: OUT's high level less Rg times Imod/k."""
    levels = {}
    for name, _, held in held_everywhere(kit, limits, settings, cell, supply, imod, fixed_k):
        levels[name] = min(levels.get(name, held.vc[0]), held.vc[0])
    return levels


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
