"""Sizing of the bias driver: the anti-phase pair on Rs parallel Cs, its tail from IMSET and its cascode into VG."""

import math
import numbers
from dataclasses import dataclass

from scipy.optimize import brentq, root

from . import constant_gm
from .corners import SizingError, crossings, drain_current, nominal, point, table_vgs


@dataclass
class Settings:
    pair_l: float = 0.15
    pair_finger_w: float = 5.0
    # a third of the switches' density at the largest Imod, then lower if the tail needs it
    pair_densities: tuple = (8.4e-6, 7e-6, 6e-6, 5e-6, 4e-6)
    degeneration_v: float = 0.15
    least_degeneration_v: float = 0.03
    tail_l: float = 0.5
    tail_finger_w: float = 3.0
    # the switch pair's reference tail, and its Vds behind the on-switch replica
    reference_fingers: int = 6
    reference_vds: float = 0.35
    cascode_l: float = 0.15
    cascode_finger_w: float = 2.0
    most_cascode_fingers: int = 256
    diode_l: float = 0.15
    diode_finger_w: float = 1.0
    most_diode_fingers: int = 4
    source_l: float = 0.5
    source_finger_w: float = 3.0
    source_fingers: int = 2
    # the constant-gm mirror that sets PB, when no bias design is given
    mirror_fingers: int = 24
    mirror_current: float = 125.3e-6
    # a device counts as saturated while its gm/gds is 5 or more, as for the drains at VG
    gain: float = 5.0
    # Corners at which the pair must stay saturated at the largest Imod. At VDD 1.62 V the cascode's
    # gate cannot rise far enough without a cascode several times wider, so at ss_hot the pair may
    # enter triode as long as the tail keeps its margin.
    pair_corners: tuple = ("tt", "ff_cold")
    tail_margin: float = 0.05
    vg_low: float = 1.0
    vg_bench: float = 1.05
    data_swing: float = 0.6
    share_min_pct: float = 99.0
    off_share_max_pct: float = 1.0
    imod_high: float = 1.1
    time_constant: float = 0.1e-9
    mim_density: float = 2e-15
    mim_side_max: float = 30.0
    bypass_ratio: float = 20.0
    resistor_least_l: float = 1.0


LOCKED = ("tt", "ss_hot", "ff_cold")


# inputs

def vihref_at(vihref, corner):
    """VIHREF for a corner: by its own name if given, else by its process."""
    for key in (corner.name, corner.process):
        if key in vihref:
            return vihref[key]
    raise SizingError(f"bias_driver: no VIHREF for corner {corner.name} or process {corner.process}; "
                      f"given for {', '.join(map(str, vihref)) or 'nothing'}")


def checked_inputs(kit, limits, k, vihref, imset_ratio):
    if isinstance(k, bool) or not isinstance(k, numbers.Real) or not 1.0 < k < 100.0:
        raise SizingError(f"bias_driver: k must be a number above 1, not {k!r}")
    if isinstance(imset_ratio, bool) or not isinstance(imset_ratio, int) or imset_ratio < 1:
        raise SizingError(f"bias_driver: imset_ratio must be a whole number of at least 1, not {imset_ratio!r}")
    if not hasattr(vihref, "items"):
        raise SizingError(f"bias_driver: VIHREF must be given by process or corner, not {vihref!r}")
    for corner in crossings(kit, limits):
        value = vihref_at(vihref, corner)
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not 0.5 < value < corner.vdd:
            raise SizingError(f"bias_driver: VIHREF at {corner.name} must be a level from 0.5 V to VDD "
                              f"({corner.vdd} V), not {value!r}")


# device figures

def current(table, width, vgs, vds, vsb=0.0):
    """drain_current, taken linearly to zero below the table's least vds so that a drain can sit on its source."""
    return drain_current(table, width, vgs, vds, vsb) * min(max(vds, 0.0) / 0.02, 1.0)


def gain(table, vgs, vds, vsb=0.0):
    vds = min(max(vds, 0.02), 1.98)
    if vsb > 0:
        values = table(min(max(vgs, 0.0), 1.8), vds)
        vgs -= min(max(values["gmb"] / values["gm"], 0.0), 0.6) * vsb
    values = table(min(max(vgs, 0.0), 1.8), vds)
    return values["gm"] / values["gds"]


def knee(table, vgs, vsb, least_gain):
    """The vds at which a device's gm/gds reaches least_gain; infinite where it never does."""
    def excess(vds):
        return gain(table, vgs, vds, vsb) - least_gain
    if excess(1.5) < 0:
        return math.inf
    if excess(0.02) >= 0:
        return 0.02
    return brentq(excess, 0.02, 1.5, xtol=1e-4)


def width(device):
    return device["finger_w_um"] * device["fingers"]


def device(model, l, finger_w, fingers):
    return {"model": model, "l_um": l, "finger_w_um": finger_w, "fingers": int(fingers)}


def mim(capacitance, settings):
    """Square MIM units of at most the largest side that make up a capacitance."""
    units = math.ceil(capacitance / (settings.mim_density * settings.mim_side_max ** 2))
    side = math.ceil(math.sqrt(capacitance / units / settings.mim_density) * 10) / 10
    return {"model": "sky130_fd_pr__cap_mim_m3_1", "w_um": side, "l_um": side, "units": units}


class Tables:
    """The table points of the cell's devices at one corner, for those sized so far."""

    def __init__(self, kit, corner, sizes):
        for name, kind in (("pair", "nfet_01v8"), ("tail", "nfet_01v8"), ("cascode", "nfet_01v8"),
                           ("bias_diode", "nfet_01v8"), ("bias_source", "pfet_01v8")):
            if name in sizes:
                setattr(self, name, point(kit.device(kind), corner, sizes[name]["l_um"], sizes[name]["finger_w_um"]))


def resistance(kit, sizes, corner):
    rs = sizes["rs"]
    return kit.resistor("res_high_po_5p73").value(rs["l_um"], corner.res, corner.temp) / rs["units"]


# operating points

def pb_gate(kit, corner, settings, bias):
    """VDD less PB: from the constant-gm bias's own operating point if its design is given."""
    if bias is not None:
        return corner.vdd - constant_gm.bias_point(kit, corner, bias)[2]
    mirror = point(kit.device("pfet_01v8"), corner, settings.source_l, settings.source_finger_w)
    density = settings.mirror_current / (settings.mirror_fingers * settings.source_finger_w)
    return brentq(lambda vsg: mirror(vsg, vsg)["id"] - density, 0.3, 1.8, xtol=1e-6)


def cascode_gate(tables, corner, sizes, vsg):
    """The cascode's gate and the current that sets it: the PMOS from PB into two diode-connected nfets.
    Where the diodes would sit above VDD the PMOS drops into triode and the gate follows VDD."""
    diode_w, source_w = width(sizes["bias_diode"]), width(sizes["bias_source"])

    def supplied(vc):
        return current(tables.bias_source, source_w, vsg, corner.vdd - vc)

    def excess(vc):
        feed = supplied(vc)
        if current(tables.bias_diode, diode_w, vc, vc) <= feed:
            return -feed
        middle = brentq(lambda v: current(tables.bias_diode, diode_w, v, v) - feed, 0.0, vc, xtol=1e-7)
        return current(tables.bias_diode, diode_w, vc - middle, vc - middle, vsb=middle) - feed
    top = corner.vdd - 1e-4
    vc = brentq(excess, 0.3, top, xtol=1e-6) if excess(top) > 0 else corner.vdd
    return vc, supplied(vc)


def tail_gate(tables, sizes, settings, imod):
    reference = settings.reference_fingers * sizes["tail"]["finger_w_um"]
    return table_vgs(tables.tail, imod / sizes["imset_ratio"] / reference, settings.reference_vds)


def operating_point(tables, corner, sizes, settings, vih, imod, vg, vc, rs, inn_high=True):
    """The cell with one input at VIHREF and the other data_swing under it, its Vg-side drain through the
    cascode, or straight on VG if vc is None. Unknowns: the tail node, the currents of both sides and
    the cascode's Vds, each of the last three as a log, because the off side carries nA and the
    cascode's Vds then falls to microvolts."""
    pair_w, tail_w = width(sizes["pair"]), width(sizes["tail"])
    cascode_w = width(sizes["cascode"]) if vc is not None else 0.0
    gate = tail_gate(tables, sizes, settings, imod)
    nominal_current = imod * sizes["tail"]["fingers"] / (sizes["imset_ratio"] * settings.reference_fingers)
    vin = (vih, vih - settings.data_swing) if inn_high else (vih - settings.data_swing, vih)

    def unpack(x):
        drain = vg if vc is None else vg - math.exp(min(x[3], math.log(vg)))
        ia, ib = (math.exp(min(max(value, -60.0), 5.0)) * nominal_current for value in x[1:3])
        return float(x[0]), float(drain), ia, ib

    def residuals(x):
        node, drain, ia, ib = unpack(x)
        sa, sb = node + ia * rs, node + ib * rs
        a = current(tables.pair, pair_w, vin[0] - sa, drain - sa, vsb=sa)
        b = current(tables.pair, pair_w, vin[1] - sb, corner.vdd - sb, vsb=sb)
        t = current(tables.tail, tail_w, gate, node)
        errors = [math.log(max(a, 1e-20) / ia), math.log(max(b, 1e-20) / ib), (ia + ib - t) / nominal_current]
        if vc is not None:
            errors.append(math.log(max(current(tables.cascode, cascode_w, vc - drain, vg - drain), 1e-20) / ia))
        return errors

    # start from the on side alone carrying the nominal tail current
    def source_for(vds_of):
        return brentq(lambda v: current(tables.pair, pair_w, vih - v, vds_of(v), vsb=v) - nominal_current, 0.0, vih,
                      xtol=1e-6)
    if inn_high:
        drain = vg
        if vc is not None:
            drain = brentq(lambda v: current(tables.cascode, cascode_w, vc - v, vg - v) - nominal_current, 0.0, vg,
                           xtol=1e-6)
        node = source_for(lambda v: drain - v) - nominal_current * rs
        leak = current(tables.pair, pair_w, vin[1] - node, corner.vdd - node, vsb=node)
        x0 = [node, 0.0, math.log(max(leak, 1e-18) / nominal_current), math.log(max(vg - drain, 1e-9))]
    else:
        node = source_for(lambda v: corner.vdd - v) - nominal_current * rs
        leak = current(tables.pair, pair_w, vin[0] - node, vg - node, vsb=node)
        conductance = current(tables.cascode, cascode_w, vc - vg, 0.02) / 0.02 if vc is not None else 1.0
        x0 = [node, math.log(max(leak, 1e-18) / nominal_current), 0.0, math.log(max(leak, 1e-18) / conductance)]
    x0 = x0 if vc is not None else x0[:3]
    for method in ("hybr", "lm"):
        solution = root(residuals, x0, method=method, options={"xtol": 1e-12})
        if max(abs(value) for value in residuals(solution.x)) < 1e-6:
            break
    else:
        raise SizingError(f"bias_driver at {corner.name}: no operating point at {imod * 1e3:g} mA with VG at "
                          f"{vg} V ({solution.message})")

    node, drain, ia, ib = unpack(solution.x)
    sa = node + ia * rs
    figures = dict(share_pct=100 * ia / (ia + ib), tail_a=ia + ib, tail_v=node, drain_v=drain, source_v=sa,
                   tail_margin_v=node - knee(tables.tail, gate, 0.0, settings.gain),
                   pair_gain=gain(tables.pair, vin[0] - sa, drain - sa, sa),
                   pair_margin_v=drain - sa - knee(tables.pair, vin[0] - sa, sa, settings.gain))
    if vc is not None:
        figures.update(cascode_gain=gain(tables.cascode, vc - drain, vg - drain),
                       cascode_margin_v=vg - drain - knee(tables.cascode, vc - drain, 0.0, settings.gain))
    return figures


# sizing

def size(kit, limits, k, vihref_by_process, imset_ratio=200, bias=None, settings=None):
    """Sizes of the bias driver with its figures at the locked corners, shaped as design.toml tables.
    bias is the design's constant_gm table, which sets PB; without it PB comes from the mirror's
    first-cut current at every corner."""
    settings = settings or Settings()
    checked_inputs(kit, limits, k, vihref_by_process, imset_ratio)
    corners = crossings(kit, limits)
    nfet, pfet = kit.device("nfet_01v8"), kit.device("pfet_01v8")
    resistor = kit.resistor("res_high_po_5p73")
    imod = max(limits.imod_ma) * 1e-3
    high = imod * settings.imod_high
    vih = {corner.name: vihref_at(vihref_by_process, corner) for corner in corners}
    spread = {corner.name: resistor.value(10.0, corner.res, corner.temp) / resistor.value(10.0, "nom", 27.0)
              for corner in corners}
    sizes = {"k": float(k), "imset_ratio": imset_ratio,
             "tail": device(nfet.model, settings.tail_l, settings.tail_finger_w,
                            round(imset_ratio * settings.reference_fingers / k)),
             "bias_source": device(pfet.model, settings.source_l, settings.source_finger_w, settings.source_fingers)}

    # Pair and Rs: with the pair's drain on VG, the tail node less the tail's edge and margin leaves
    # room for the drop across Rs. The densest pair that keeps some of that drop is taken.
    best = None
    for density in settings.pair_densities:
        sizes["pair"] = device(nfet.model, settings.pair_l, settings.pair_finger_w,
                               math.ceil(imod / k / density / settings.pair_finger_w))
        bounds = []
        for corner in corners:
            tables = Tables(kit, corner, sizes)
            figures = operating_point(tables, corner, sizes, settings, vih[corner.name], high, settings.vg_low,
                                      None, 0.0)
            room = figures["tail_margin_v"] - settings.tail_margin
            bounds.append((room / figures["tail_a"] / spread[corner.name], corner.name))
        rs_most, where = min(bounds)
        drop = math.floor(min(settings.degeneration_v, rs_most * imod / (2 * k)) * 100) / 100
        if best is None or drop > best[0]:
            best = (drop, density, where)
        if drop >= settings.least_degeneration_v:
            break
    else:
        raise SizingError(f"bias_driver: no pair from {settings.pair_densities[0] * 1e6:g} to "
                          f"{settings.pair_densities[-1] * 1e6:g} uA/um leaves the tail {settings.tail_margin} V above "
                          f"its edge with {settings.least_degeneration_v} V across Rs; best {best[0]:.2f} V at "
                          f"{best[1] * 1e6:g} uA/um, limited at {best[2]}")

    # Rs in parallel units of at least the least length, Cs in MIM units of at most the largest side
    rs = drop / (imod / (2 * k))
    units = max(1, math.ceil(resistor.value(settings.resistor_least_l, "nom", 27.0) / rs))
    sizes["rs"] = {"model": resistor.model, "w_um": resistor.width,
                   "l_um": round(resistor.length_for(rs * units, "nom", 27.0), 2), "units": units}
    cs = settings.time_constant / rs
    sizes["cs"] = mim(cs, settings)
    ohms = {corner.name: resistance(kit, sizes, corner) for corner in corners}

    # Cascode gate and width. The fewer the diode fingers the higher the gate and the narrower the
    # cascode that holds the pair saturated, until the cascode itself leaves saturation at 10 mA. Rs
    # left the tail its margin with the pair's drain on VG; through the cascode the tail may use it.
    pb = {corner.name: pb_gate(kit, corner, settings, bias) for corner in corners}
    low = min(limits.imod_ma) * 1e-3
    last = None
    for diode_fingers in range(1, settings.most_diode_fingers + 1):
        sizes["bias_diode"] = device(nfet.model, settings.diode_l, settings.diode_finger_w, diode_fingers)
        sizes["cascode"] = device(nfet.model, settings.cascode_l, settings.cascode_finger_w, 1)
        gates = {corner.name: cascode_gate(Tables(kit, corner, sizes), corner, sizes, pb[corner.name])[0]
                 for corner in corners}

        def shortfall(fingers, parts=("tail", "pair")):
            """The worst margin under what the parts need at this cascode width, with its part and corner."""
            sizes["cascode"]["fingers"] = fingers
            worst = (0.0, None, None)
            for corner in corners:
                tables = Tables(kit, corner, sizes)
                for imod_at in (high, low) if "cascode" in parts else (high,):
                    figures = operating_point(tables, corner, sizes, settings, vih[corner.name], imod_at,
                                              settings.vg_low, gates[corner.name], ohms[corner.name])
                    needs = {"tail": figures["tail_margin_v"],
                             "pair": figures["pair_margin_v"] if corner.name in settings.pair_corners else 0.0,
                             "cascode": figures["cascode_margin_v"]}
                    for part in parts:
                        if needs[part] < worst[0]:
                            worst = (needs[part], part, corner.name)
            return worst

        last = shortfall(settings.most_cascode_fingers)
        if last[1]:
            continue
        narrow, wide = 0, settings.most_cascode_fingers
        while wide - narrow > 1:
            middle = (narrow + wide) // 2
            narrow, wide = (narrow, middle) if shortfall(middle)[1] is None else (middle, wide)
        last = shortfall(wide, ("cascode",))
        if last[1] is None:
            break
    else:
        raise SizingError(f"bias_driver: no cascode gate from 1 to {settings.most_diode_fingers} diode fingers holds "
                          f"the pair, the tail and the cascode saturated with VG at {settings.vg_low} V; the last "
                          f"falls short for the {last[1]} at {last[2]}, best margin {last[0]:.3f} V")

    # The diodes leave the cascode's gate at several kohm, so at the data rate it would float with VG and
    # show VG the pair's drain. A MIM capacitor to VSS holds it.
    tt = nominal(limits)
    tables = Tables(kit, tt, sizes)
    vc = gates[tt.name]
    drain = operating_point(tables, tt, sizes, settings, vih[tt.name], imod, settings.vg_bench, vc,
                            ohms[tt.name])["drain_v"]
    values = tables.cascode(vc - drain, settings.vg_bench - drain)
    gate_cap = (values["cgs"] + values["cgd"] + values["cgb"]) * width(sizes["cascode"])
    sizes["cb"] = mim(settings.bypass_ratio * gate_cap, settings)

    checks = check(kit, limits, sizes, vihref_by_process, bias, settings)
    hold(kit, checks, settings)
    sizes.update(degeneration_v=drop, rs_ohm=round(rs, 2), cs_pf=round(cs * 1e12, 2))
    sizes["predicted"] = {
        "cascode_capacitance_ff": max(max(figures["cascode_capacitance_ff"]) for figures in checks.values()),
        "share_min_pct": min(min(figures["share_pct"]) for figures in checks.values()),
        "off_share_max_pct": max(max(figures["off_share_pct"]) for figures in checks.values()),
        "tail_margin_min_v": min(figures["tail_margin_v"] for figures in checks.values()),
    }
    for name in LOCKED:
        if name in checks:
            sizes["predicted"][name] = checks[name]
    return sizes


def hold(kit, checks, settings):
    """The figures that the cell must hold at every corner."""
    for name, figures in checks.items():
        share, leak = min(figures["share_pct"]), max(figures["off_share_pct"])
        if share < settings.share_min_pct:
            raise SizingError(f"bias_driver at {name}: the switched share is {share:.2f}%, under "
                              f"{settings.share_min_pct:g}%; best {share:.2f}%")
        if leak > settings.off_share_max_pct:
            raise SizingError(f"bias_driver at {name}: {leak:.2f}% of the tail reaches VG with INP high, over "
                              f"{settings.off_share_max_pct:g}%; best {leak:.2f}%")
        for part in ("tail", "cascode"):
            if figures[f"{part}_margin_v"] < 0:
                raise SizingError(f"bias_driver at {name}: the {part} is not saturated with VG at {settings.vg_low} V; "
                                  f"best margin {figures[f'{part}_margin_v']:.3f} V")
        if name in settings.pair_corners and figures["pair_margin_v"] < 0:
            raise SizingError(f"bias_driver at {name}: the pair is not saturated with VG at {settings.vg_low} V; "
                              f"best margin {figures['pair_margin_v']:.3f} V")


def check(kit, limits, sizes, vihref_by_process, bias=None, settings=None, corners=None):
    """Figures of a sized cell at every corner the sizing covers. Shares and tail current are taken at the
    smallest and largest Imod with VG at vg_bench, and the cascode's capacitance at VG at the largest
    with INN high and low. The margins are the least with VG at vg_low: the tail's and the pair's at
    Imod 10% high, the cascode's there and at the smallest Imod."""
    settings = settings or Settings()
    corners = corners or crossings(kit, limits)
    imods = [min(limits.imod_ma) * 1e-3, max(limits.imod_ma) * 1e-3]
    cascode_w = width(sizes["cascode"])
    figures = {}
    for corner in corners:
        tables = Tables(kit, corner, sizes)
        vih = vihref_at(vihref_by_process, corner)
        rs = resistance(kit, sizes, corner)
        vc, feed = cascode_gate(tables, corner, sizes, pb_gate(kit, corner, settings, bias))

        def at(imod, vg, inn_high=True):
            return operating_point(tables, corner, sizes, settings, vih, imod, vg, vc, rs, inn_high)
        on = [at(imod, settings.vg_bench) for imod in imods]
        off = [at(imod, settings.vg_bench, False) for imod in imods]
        high, low = at(imods[-1] * settings.imod_high, settings.vg_low), at(imods[0], settings.vg_low)
        # The pair's drain shows at VG through the cascode, divided by the cascode's gain.
        state = on[-1]
        cascode = tables.cascode(vc - state["drain_v"], settings.vg_bench - state["drain_v"])
        pair = tables.pair(vih - state["source_v"], state["drain_v"] - state["source_v"])
        hidden = (pair["cgd"] + pair["cdb"]) * width(sizes["pair"]) + cascode["cgs"] * cascode_w
        on_cap = (cascode["cgd"] + cascode["cdb"]) * cascode_w + hidden / (1 + cascode["gm"] / cascode["gds"])
        cascode = tables.cascode(vc - off[-1]["drain_v"], max(settings.vg_bench - off[-1]["drain_v"], 0.02))
        off_cap = (cascode["cgd"] + cascode["cdb"]) * cascode_w
        figures[corner.name] = {
            "vdd_v": corner.vdd, "vihref_v": vih,
            "imod_ma": [round(imod * 1e3, 3) for imod in imods],
            "share_pct": [round(state["share_pct"], 3) for state in on],
            "off_share_pct": [round(state["share_pct"], 4) for state in off],
            "tail_ma": [round(state["tail_a"] * 1e3, 4) for state in on],
            "tail_v": [round(state["tail_v"], 4) for state in on],
            "cascode_gate_v": round(vc, 4), "gate_bias_ua": round(feed * 1e6, 2),
            "cascode_capacitance_ff": [round(on_cap * 1e15, 1), round(off_cap * 1e15, 1)],
            "tail_margin_v": round(high["tail_margin_v"], 4),
            "pair_gain": round(high["pair_gain"], 2), "pair_margin_v": round(high["pair_margin_v"], 4),
            "cascode_gain": round(min(high["cascode_gain"], low["cascode_gain"]), 2),
            "cascode_margin_v": round(min(high["cascode_margin_v"], low["cascode_margin_v"]), 4),
        }
    return figures
