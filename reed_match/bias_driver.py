"""Sizing of the bias driver: the anti-phase pair on Rs parallel Cs, its drain straight on VC, and its
tail of Imod/k from IMSET."""

import math
import numbers
from dataclasses import dataclass

from scipy.optimize import brentq

from .corners import SizingError, crossings, device, drain_current, mim_units, point, table_vgs, width


@dataclass
class Settings:
    # the switch pair's reference tail, and its Vds behind the on-switch replica
    reference_fingers: int = 6
    reference_vds: float = 0.35
    tail_l: float = 0.5
    tail_finger_w: float = 3.0
    degeneration_v: float = 0.15
    # under this much drop across Rs the pair goes without it, as Cs would grow past all use
    least_degeneration_v: float = 0.03
    # a device counts as saturated while its gm/gds is 5 or more, as for the switch pair
    gain: float = 5.0
    tail_margin: float = 0.05
    data_swing: float = 0.6
    share_min_pct: float = 99.0
    off_share_max_pct: float = 1.0
    time_constant: float = 0.1e-9
    mim_side_max: float = 30.0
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


def number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and not math.isnan(value)


def checked_levels(kit, limits, vc_levels, imod_high):
    """VC's least level must be given at every corner the sizing covers, for the least and largest Imod
    of the limits and for imod_high."""
    if not hasattr(vc_levels, "items"):
        raise SizingError(f"bias_driver: VC levels must be given by Imod and corner, not {vc_levels!r}")
    for imod in (min(limits.imod_ma) * 1e-3, max(limits.imod_ma) * 1e-3, imod_high):
        if imod not in vc_levels:
            raise SizingError(f"bias_driver: no VC levels for {imod * 1e3:g} mA")
        by_corner = vc_levels[imod]
        if not hasattr(by_corner, "items"):
            raise SizingError(f"bias_driver: VC levels for {imod * 1e3:g} mA must be given by corner, "
                              f"not {by_corner!r}")
        for corner in crossings(kit, limits):
            if corner.name not in by_corner:
                raise SizingError(f"bias_driver: no VC level at {corner.name} for {imod * 1e3:g} mA")
            value = by_corner[corner.name]
            if not number(value) or not 0.0 < value < math.inf:
                raise SizingError(f"bias_driver: VC at {corner.name} for {imod * 1e3:g} mA must be a level above "
                                  f"0 V, not {value!r}")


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




def mim(capacitance, settings):
    """Square MIM units of at most the largest side that make up a capacitance."""
    side, units = mim_units(capacitance, settings.mim_side_max)
    return {"model": "sky130_fd_pr__cap_mim_m3_1", "w_um": side, "l_um": side, "units": units}


class Tables:
    """The table points of the cell's devices at one corner."""

    def __init__(self, kit, corner, sizes):
        nfet = kit.device("nfet_01v8")
        self.pair = point(nfet, corner, sizes["pair"]["l_um"], sizes["pair"]["finger_w_um"])
        self.tail = point(nfet, corner, sizes["tail"]["l_um"], sizes["tail"]["finger_w_um"])


def resistance(kit, sizes, corner):
    rs = sizes.get("rs")
    if rs is None:
        return 0.0
    return kit.resistor("res_high_po_5p73").value(rs["l_um"], corner.res, corner.temp) / rs["units"]


# operating points

def tail_gate(tables, sizes, settings, imod):
    reference = settings.reference_fingers * sizes["tail"]["finger_w_um"]
    return table_vgs(tables.tail, imod / sizes["imset_ratio"] / reference, settings.reference_vds)


def operating_point(tables, corner, sizes, settings, vih, imod, vc, rs, inn_high=True):
    """The cell with one input at VIHREF and the other data_swing under it, side A's drain on VC and side
    B's on VDD: the tail node at which the tail carries what both sides pass, each side's current
    found with its own drop across Rs."""
    pair_w, tail_w = width(sizes["pair"]), width(sizes["tail"])
    gate = tail_gate(tables, sizes, settings, imod)
    vin = (vih, vih - settings.data_swing) if inn_high else (vih - settings.data_swing, vih)
    drains = (vc, corner.vdd)

    def side(node, vin_side, drain):
        def error(i):
            return current(tables.pair, pair_w, vin_side - node - i * rs, drain - node - i * rs, vsb=node + i * rs) - i
        most = error(0.0)
        # far under threshold the table's body correction is not monotonic, and the drop is nothing there
        if most <= 0 or rs == 0 or error(most) >= 0:
            return most
        return brentq(error, 0.0, most, xtol=most * 1e-9)

    def excess(node):
        return sum(side(node, level, drain) for level, drain in zip(vin, drains)) - current(tables.tail, tail_w,
                                                                                            gate, node)
    if excess(vih) > 0:
        raise SizingError(f"bias_driver at {corner.name}: no operating point at {imod * 1e3:g} mA with VC at "
                          f"{vc:.3f} V")
    node = brentq(excess, 0.0, vih, xtol=1e-7)
    ia, ib = side(node, vin[0], drains[0]), side(node, vin[1], drains[1])
    sa = node + ia * rs
    return dict(share_pct=100 * ia / (ia + ib), tail_a=ia + ib, tail_v=node, source_v=sa,
                tail_margin_v=node - knee(tables.tail, gate, 0.0, settings.gain),
                pair_gain=gain(tables.pair, vin[0] - sa, vc - sa, sa),
                pair_margin_v=vc - sa - knee(tables.pair, vin[0] - sa, sa, settings.gain))


def output_conductance(tables, sizes, settings, corner, vih, imod, vc, rs, state):
    """The conductance into side A's drain at VC while it conducts. Its source sits on Rs and the tail
    node, which only the tail's output conductance and side B, nearly off, hold to ground, so side A
    shows its gds divided by 1 + (gm + gmb) times that source impedance."""
    pair_w, tail_w = width(sizes["pair"]), width(sizes["tail"])
    side_a = tables.pair(max(vih - state["source_v"], 0.0), max(vc - state["source_v"], 0.02))
    side_b = tables.pair(max(vih - settings.data_swing - state["tail_v"], 0.0),
                         max(corner.vdd - state["tail_v"], 0.02))
    tail = tables.tail(tail_gate(tables, sizes, settings, imod), max(state["tail_v"], 0.02))
    node = tail["gds"] * tail_w + (side_b["gm"] + side_b["gmb"] + side_b["gds"]) * pair_w
    source = rs + 1 / node
    drain = 1 / (side_a["gds"] * pair_w)
    return 1 / (drain * (1 + (side_a["gm"] + side_a["gmb"]) * pair_w * source) + source)


# sizing

def size(kit, limits, k, vihref_by_process, vc_levels, switch, imod_high, imset_ratio=200, settings=None):
    """Sizes of the bias driver with its figures at the locked corners, shaped as design.toml tables.
    The pair runs at switch A's current density, its drain on VC, which sits near OUT's low level when
    the pair conducts, so it has the switches' headroom and no room for a cascode. vc_levels holds VC's
    least level with the pair on, by Imod in A and then by corner name, at the least and largest Imod
    of the limits and at imod_high, the largest Imod the driver must carry."""
    settings = settings or Settings()
    checked_inputs(kit, limits, k, vihref_by_process, imset_ratio)
    checked_levels(kit, limits, vc_levels, imod_high)
    corners = crossings(kit, limits)
    nfet = kit.device("nfet_01v8")
    resistor = kit.resistor("res_high_po_5p73")
    imod = max(limits.imod_ma) * 1e-3
    vih = {corner.name: vihref_at(vihref_by_process, corner) for corner in corners}
    spread = {corner.name: resistor.value(10.0, corner.res, corner.temp) / resistor.value(10.0, "nom", 27.0)
              for corner in corners}
    sizes = {"k": float(k), "imset_ratio": imset_ratio,
             "tail": device(nfet.model, settings.tail_l, settings.tail_finger_w,
                            round(imset_ratio * settings.reference_fingers / k)),
             "pair": device(nfet.model, switch["l_um"], switch["finger_w_um"],
                            max(1, round(switch["fingers"] / k)))}

    # Rs: the tail node less the tail's edge and margin leaves room for the drop across Rs
    bounds = []
    for corner in corners:
        tables = Tables(kit, corner, sizes)
        figures = operating_point(tables, corner, sizes, settings, vih[corner.name], imod_high,
                                  vc_levels[imod_high][corner.name], 0.0)
        room = figures["tail_margin_v"] - settings.tail_margin
        bounds.append((room / figures["tail_a"] / spread[corner.name], corner.name))
    rs_most, where = min(bounds)
    drop = math.floor(max(min(settings.degeneration_v, rs_most * imod / (2 * k)), 0.0) * 1000) / 1000

    # Rs in parallel units of at least the least length, Cs in MIM units of at most the largest side.
    # Where the tail has no room to spare the pair goes without them.
    rs = drop / (imod / (2 * k))
    if drop >= settings.least_degeneration_v:
        units = max(1, math.ceil(resistor.value(settings.resistor_least_l, "nom", 27.0) / rs))
        sizes["rs"] = {"model": resistor.model, "w_um": resistor.width,
                       "l_um": round(resistor.length_for(rs * units, "nom", 27.0), 2), "units": units}
        cs = settings.time_constant / rs
        sizes["cs"] = mim(cs, settings)
    else:
        drop, rs, cs = 0.0, 0.0, 0.0

    checks = check(kit, limits, sizes, vihref_by_process, vc_levels, imod_high, settings)
    hold(checks, settings)
    sizes.update(degeneration_v=drop, rs_ohm=round(rs, 2), cs_pf=round(cs * 1e12, 2))
    sizes["predicted"] = {
        "output_capacitance_ff": max(max(figures["output_capacitance_ff"]) for figures in checks.values()),
        "share_min_pct": min(min(figures["share_pct"]) for figures in checks.values()),
        "off_share_max_pct": max(max(figures["off_share_pct"]) for figures in checks.values()),
        "tail_margin_min_v": min(figures["tail_margin_v"] for figures in checks.values()),
        "pair_margin_min_v": min(figures["pair_margin_v"] for figures in checks.values()),
    }
    for name in LOCKED:
        if name in checks:
            sizes["predicted"][name] = checks[name]
    return sizes


def hold(checks, settings):
    """The figures that the cell must hold at every corner. The pair's own margin at VC's lowest is
    the stage's to judge, because VC's level sets it, not the pair's size. A figure that is missing or
    not a number stops the sizing, as no comparison can pass it."""
    for name, figures in checks.items():
        doubt = unjudged(figures, "share_pct", by_imod=True)
        share = math.nan if doubt else min(figures["share_pct"])
        if doubt or share < settings.share_min_pct:
            raise SizingError(f"bias_driver at {name}: the switched share is {share:.2f}%, under "
                              f"{settings.share_min_pct:g}%; " + (doubt or f"best {share:.2f}%"))

        doubt = unjudged(figures, "off_share_pct", by_imod=True)
        leak = math.nan if doubt else max(figures["off_share_pct"])
        if doubt or leak > settings.off_share_max_pct:
            raise SizingError(f"bias_driver at {name}: {leak:.2f}% of the tail reaches VC with INP high, over "
                              f"{settings.off_share_max_pct:g}%; " + (doubt or f"best {leak:.2f}%"))

        doubt = unjudged(figures, "tail_margin_v")
        if doubt or figures["tail_margin_v"] < 0:
            vc = figures.get("vc_low_v")
            vc = f"{vc:.3f} V" if number(vc) else repr(vc)
            raise SizingError(f"bias_driver at {name}: the tail is not saturated with VC at its lowest, {vc}; "
                              + (doubt or f"best margin {figures['tail_margin_v']:.3f} V"))


def unjudged(figures, key, by_imod=False):
    """Why a figure of hold cannot be judged, or None where it is a number, or by_imod a list of them."""
    if key not in figures:
        return f"{key} is not given"
    values = figures[key]
    if by_imod:
        if isinstance(values, (list, tuple)) and values and all(number(value) for value in values):
            return None
        return f"{key} is {values!r}, where it must be a list of numbers"
    if number(values):
        return None
    return f"{key} is {values!r}, not a number"


def check(kit, limits, sizes, vihref_by_process, vc_levels, imod_high, settings=None, corners=None):
    """Figures of a sized cell at every corner the sizing covers: shares and tail current at the smallest
    and largest Imod, the margins at imod_high, each with VC at its lowest for that Imod, and the
    capacitance and conductance that side A's drain puts on VC at the largest Imod."""
    settings = settings or Settings()
    corners = corners or crossings(kit, limits)
    imods = [min(limits.imod_ma) * 1e-3, max(limits.imod_ma) * 1e-3]
    pair_w = width(sizes["pair"])
    figures = {}
    for corner in corners:
        tables = Tables(kit, corner, sizes)
        vih = vihref_at(vihref_by_process, corner)
        rs = resistance(kit, sizes, corner)

        def at(imod, inn_high=True):
            return operating_point(tables, corner, sizes, settings, vih, imod, vc_levels[imod][corner.name], rs,
                                   inn_high)
        on = [at(imod) for imod in imods]
        off = [at(imod, False) for imod in imods]
        high = at(imod_high)
        vc = vc_levels[imods[-1]][corner.name]
        caps = []
        for state, gate in ((on[-1], vih), (off[-1], vih - settings.data_swing)):
            values = tables.pair(max(gate - state["source_v"], 0.0), max(vc - state["source_v"], 0.02))
            caps.append((values["cgd"] + values["cdb"]) * pair_w)
        conducting = output_conductance(tables, sizes, settings, corner, vih, imods[-1], vc, rs, on[-1])
        figures[corner.name] = {
            "vdd_v": corner.vdd, "vihref_v": vih, "vc_low_v": round(vc_levels[imod_high][corner.name], 4),
            "imod_ma": [round(imod * 1e3, 3) for imod in imods],
            "share_pct": [round(state["share_pct"], 3) for state in on],
            "off_share_pct": [round(state["share_pct"], 4) for state in off],
            "tail_ma": [round(state["tail_a"] * 1e3, 4) for state in on],
            "tail_v": [round(state["tail_v"], 4) for state in on],
            "output_capacitance_ff": [round(caps[0] * 1e15, 1), round(caps[1] * 1e15, 1)],
            "output_conductance_us": round(conducting * 1e6, 2),
            "tail_margin_v": round(high["tail_margin_v"], 4),
            "pair_gain": round(high["pair_gain"], 2), "pair_margin_v": round(high["pair_margin_v"], 4),
        }
    return figures
