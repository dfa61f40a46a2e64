"""Sizing of the switch pair: switches A and B, the Imod tail mirrored from IMSET, and VIHREF."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import termination
from .corners import SizingError, crossings, drain_current, nominal, point, saturated_vgs, table_vgs
from .kits import KitError

RAMP = "res_xhigh_po_0p35"
LEVEL = "res_high_po_5p73"


@dataclass
class Settings:
    """Choices for the switch pair. The ratios and the margin are the plan's first cut."""

    imset_ratio: int = 200
    vihref_ratio: int = 100
    switch_l: float = 0.15
    switch_finger_w: float = 3.0
    tail_l: float = 0.5
    tail_finger_w: float = 3.0
    tail_max_width: float = 4800.0
    margin: float = 0.05
    # a device counts as saturated while its gm/gds is 5 or more, as in the other cells
    gain: float = 5.0
    data_swing: float = 0.6
    # the off switch may carry this share of Imod
    off_share: float = 0.01
    # MP2 of the VIHREF mirror needs this much under the lowest VDD
    vihref_headroom: float = 0.25
    mirror_l: float = 1.0
    mirror_finger_w: float = 3.0
    # 10-90% time of the IMSET ramp at IMF, with its gates taken where the tail carries ramp_imod
    ramp_time: float = 5e-6
    ramp_imod: float = 25e-3


def saturated_density(table, vds, gain):
    """The largest current density per um at which a device is still saturated at vds."""
    return table(saturated_vgs(table, vds, gain), vds)["id"]


def out_low(kit, limits, stage, cell, supply, imod=None):
    """The least OUT level with switch A on at imod, by default the largest Imod that the 40 mA setting
    delivers, and the laser supply given, over every corner the sizing covers, with the servo holding
    Ma1's mean current."""
    if imod is None:
        imod = max(limits.imod_ma) * 1e-3 * stage.imod_high
    try:
        return termination.out_low(kit, limits, stage, cell, supply, imod)
    except SizingError as error:
        raise SizingError(f"switch_pair: {error}") from None


def level_spread(kit, corners):
    """The level resistor's value at each corner over its value at tt, 27 C: the tail node follows it."""
    resistor = kit.resistor(LEVEL)
    typical = resistor.value(10.0, "nom", 27)
    return {corner.name: resistor.value(10.0, corner.res, corner.temp) / typical for corner in corners}


def widths_for(kit, corners, settings, imod, vt, vo_low, spread):
    """Switch and tail widths that leave the margin on both at OUT low with the tail node at vt at tt,
    each at its worst corner: the switch where the level resistor is highest, the tail where lowest."""
    nfet = kit.device("nfet_01v8")
    switch_vds = vo_low - vt * max(spread.values()) - settings.margin
    tail_vds = vt * min(spread.values()) - settings.margin
    if not (switch_vds > 0.02 and tail_vds > 0.02):
        return None
    try:
        switch = max(imod / saturated_density(point(nfet, corner, settings.switch_l, settings.switch_finger_w),
                                              switch_vds, settings.gain) for corner in corners)
        tail = max(imod / saturated_density(point(nfet, corner, settings.tail_l, settings.tail_finger_w),
                                            tail_vds, settings.gain) for corner in corners)
    except SizingError:
        return None
    return switch, tail


def level_node(current, vdd, level, pullup):
    """VT, with the branch current into the level resistor and the pull-up from VDD beside it."""
    return (current + vdd / pullup) * level * pullup / (level + pullup)


def pair_point(kit, corner, sizes, imod, out_v):
    """The switch pair's operating point with switch A on at out_v: the VIHREF branch (its tail
    replica, the PMOS mirror with its own Vds, the switch replica on the level resistor and its
    pull-up), the tail node that switch A takes under that VIHREF, and TREF, where the reference
    switch holds the reference tail's drain."""
    nfet, pfet = kit.device("nfet_01v8"), kit.device("pfet_01v8")
    switch_l, switch_w, switch_n = sizes["switch"]
    tail_l, tail_w, tail_n = sizes["tail"]
    mirror_l, mirror_w, mirror_n = sizes["mirror"]
    ratio = sizes["vihref_ratio"]
    switch = point(nfet, corner, switch_l, switch_w)
    tail = point(nfet, corner, tail_l, tail_w)
    mirror = point(pfet, corner, mirror_l, mirror_w)
    level = kit.resistor(LEVEL).value(sizes["level_l"], corner.res, corner.temp)
    pullup = kit.resistor(LEVEL).value(sizes["pullup_l"], corner.res, corner.temp)
    vdd = corner.vdd
    width_a, width_t, width_p = switch_w * switch_n, tail_w * tail_n, mirror_w * mirror_n

    tail_v = 0.3
    for _ in range(40):
        gate_t = table_vgs(tail, imod / width_t, max(tail_v, 0.02))

        # the tail replica's current through the diode side of the mirror
        def diode(pd):
            return drain_current(tail, width_t / ratio, gate_t, pd) - drain_current(mirror, width_p, vdd - pd, vdd - pd)
        pd = brentq(diode, 0.02, vdd - 0.02, xtol=1e-6)

        # the mirror's output into the switch replica, whose source sits on the level node
        def branch(vihref):
            current = drain_current(mirror, width_p, vdd - pd, vdd - vihref)
            vt = level_node(current, vdd, level, pullup)
            return drain_current(switch, width_a / ratio, vihref - vt, vihref - vt, vsb=vt) - current
        if branch(0.3) * branch(vdd - 0.021) > 0:
            raise SizingError(f"switch_pair at {corner.name}: the VIHREF branch finds no level from 0.3 V to "
                              f"{vdd - 0.021:.3f} V")
        vihref = brentq(branch, 0.3, vdd - 0.021, xtol=1e-6)
        current = drain_current(mirror, width_p, vdd - pd, vdd - vihref)

        # switch A carries Imod under that gate
        def switch_a(node):
            return drain_current(switch, width_a, vihref - node, out_v - node, vsb=node) - imod
        node = brentq(switch_a, 0.0, min(out_v, vihref) - 0.02, xtol=1e-6)
        if abs(node - tail_v) < 1e-5:
            break
        # the tail's gate follows the node, and the node the gate, so the steps are halved
        tail_v = (tail_v + node) / 2
    else:
        raise SizingError(f"switch_pair at {corner.name}: the tail node does not settle, last at {node:.3f} V")

    # TREF under the reference switch
    copies = sizes["imset_ratio"]

    def reference(tref):
        return drain_current(switch, width_a / copies, vihref - tref, gate_t - tref, vsb=tref) - imod / copies
    top = min(gate_t, vihref) - 0.02
    if reference(0.0) * reference(top) > 0:
        raise SizingError(f"switch_pair at {corner.name}: the reference switch carries IMSET with TREF nowhere "
                          f"from 0 to {top:.3f} V")
    tref = brentq(reference, 0.0, top, xtol=1e-6)
    return {"tail_v": node, "tref_v": tref, "vihref_v": vihref, "vt_v": level_node(current, vdd, level, pullup),
            "branch_ma": current * 1e3, "pd_v": pd}


class NarrowSwitch(SizingError):
    """A stop that a wider switch would mend, with the pull-up length that the narrow switch had."""

    def __init__(self, message, pullup_l=None):
        super().__init__(message)
        self.pullup_l = pullup_l


def finish(kit, limits, corners, settings, imod, vo_low, vt, switch, tail_fingers, least, pullup=None):
    """The level resistors and the VIHREF mirror for a switch of (finger width, fingers), then the checks
    at every corner through the whole operating point. least is (Imod, OUT's least level there) at the
    least Imod, where both tails must still keep their margin. pullup, a pull-up length found for
    another switch, is tried first; a NarrowSwitch stop carries the length that it was found with."""
    switch_finger_w, switch_fingers = switch
    switch_width = switch_finger_w * switch_fingers
    nfet, pfet = kit.device("nfet_01v8"), kit.device("pfet_01v8")
    tt = nominal(limits)
    resistor = kit.resistor(LEVEL)

    # PMOS mirror of the VIHREF branch near 1.2 V of gate, as the kit's pfet needs
    density = point(pfet, tt, settings.mirror_l, settings.mirror_finger_w)(1.2, 1.2)["id"]
    mirror_fingers = max(1, int(round(imod / settings.vihref_ratio / density / settings.mirror_finger_w)))
    sizes = {"switch": (settings.switch_l, switch_finger_w, switch_fingers),
             "tail": (settings.tail_l, settings.tail_finger_w, tail_fingers),
             "mirror": (settings.mirror_l, settings.mirror_finger_w, mirror_fingers),
             "vihref_ratio": settings.vihref_ratio, "imset_ratio": settings.imset_ratio}

    # level resistor for the tail node's target at tt
    def level_for(pullup_l, near=None):
        def tail_error(level_l):
            return pair_point(kit, tt, dict(sizes, level_l=level_l, pullup_l=pullup_l), imod, vo_low)["tail_v"] - vt

        # a level resistor too long for the branch to find VIHREF under VDD counts as no level
        def grid_error(level_l):
            try:
                return tail_error(level_l)
            except SizingError:
                return math.nan
        if near is not None:
            low, high = max(2.0, near / 1.3), min(resistor.lengths[-1], near * 1.3)
            if grid_error(low) <= 0 <= grid_error(high):
                return dict(sizes, pullup_l=pullup_l, level_l=round(brentq(tail_error, low, high, xtol=0.005), 2))
        lengths = np.linspace(2.0, resistor.lengths[-1], 10)
        errors = [grid_error(length) for length in lengths]
        brackets = [(low, high) for low, high, first, second in zip(lengths, lengths[1:], errors, errors[1:])
                    if first <= 0 <= second]
        if not brackets:
            reached = [error + vt for error in errors if not math.isnan(error)] or [math.nan]
            raise SizingError(f"switch_pair: no level resistor from 2 to {resistor.lengths[-1]:g} um puts the tail "
                              f"node at {vt:.3f} V at tt with a pull-up of {pullup_l:g} um; it reaches "
                              f"{min(reached):.3f} to {max(reached):.3f} V")
        return dict(sizes, pullup_l=pullup_l, level_l=round(brentq(tail_error, *brackets[0], xtol=0.005), 2))

    # both tails' margin at the least Imod
    least_imod, least_out = least
    least_density = least_imod / (tail_fingers * settings.tail_finger_w)
    order = list(corners)

    def least_miss(trial):
        for corner in list(order):
            op = pair_point(kit, corner, trial, least_imod, least_out)
            table = point(nfet, corner, settings.tail_l, settings.tail_finger_w)
            for name, vds in (("reference tail", op["tref_v"]), ("tail", op["tail_v"])):
                if not (vds - settings.margin > 0.02
                        and least_density <= saturated_density(table, vds - settings.margin, settings.gain)):
                    # failed corner first next time
                    order.remove(corner)
                    order.insert(0, corner)
                    return f"the {name} at {corner.name} sits at {vds:.3f} V"
        return None

    # every corner: the margins at OUT low, VIHREF's headroom, and the off switch
    def at_sizing_current(trial):
        figures = {}
        for corner in corners:
            op = pair_point(kit, corner, trial, imod, vo_low)
            tail_v, gate = op["tail_v"], op["vihref_v"]
            switch_table = point(nfet, corner, settings.switch_l, switch_finger_w)
            tail_table = point(nfet, corner, settings.tail_l, settings.tail_finger_w)
            for name, table, current, vds in (("switch", switch_table, imod / switch_width, vo_low - tail_v),
                                              ("tail", tail_table, imod / (tail_fingers * settings.tail_finger_w),
                                               tail_v)):
                if not (vds - settings.margin > 0.02
                        and current <= saturated_density(table, vds - settings.margin, settings.gain)):
                    message = (f"switch_pair at {corner.name}: the {name} is not saturated "
                               f"{settings.margin * 1e3:.0f} mV above its edge at OUT low, with the tail node "
                               f"at {tail_v:.3f} V")
                    # no wider switch mends a tail node that is not a number
                    if name == "switch" and not math.isnan(tail_v):
                        raise NarrowSwitch(message, trial["pullup_l"])
                    raise SizingError(message)
            headroom = corner.vdd - gate
            if math.isnan(headroom):
                raise SizingError(f"switch_pair at {corner.name}: VIHREF sits at {gate:.3f} V, which leaves its "
                                  f"mirror no headroom that can be judged")
            if headroom < settings.vihref_headroom:
                raise NarrowSwitch(f"switch_pair at {corner.name}: VIHREF sits at {gate:.3f} V, {headroom:.3f} V "
                                   f"under VDD, where its mirror needs {settings.vihref_headroom} V; best "
                                   f"{headroom:.3f} V", trial["pullup_l"])
            off = drain_current(switch_table, switch_width, gate - settings.data_swing - tail_v, 1.0, vsb=tail_v)
            if not off <= settings.off_share * imod:
                raise SizingError(f"switch_pair at {corner.name}: the off switch still carries {off * 1e3:.2f} mA "
                                  f"with its gate {settings.data_swing} V under VIHREF; at most "
                                  f"{settings.off_share * imod * 1e3:.2f} mA")
            figures[corner.name] = dict(vihref_v=gate, tail_v=tail_v, off_ma=off * 1e3)
        return figures

    # least-Imod figures
    def finish_least(trial, checks):
        for corner in corners:
            op = pair_point(kit, corner, trial, least_imod, least_out)
            checks[corner.name].update(least_tail_v=op["tail_v"], least_tref_v=op["tref_v"],
                                       least_vihref_v=op["vihref_v"])
        return trial, checks

    # pull-up from an earlier switch
    # It is kept where it still holds and 5% more does not, and a switch too narrow stops before the
    # search below.
    longest = resistor.lengths[-1]
    if pullup is not None:
        try:
            trial = level_for(pullup)
        except SizingError:
            trial = None
        if trial is not None:
            checks = at_sizing_current(trial)
            longer = min(longest, round(pullup * 1.05, 2))
            if least_miss(trial) is None and (longer == pullup or least_miss(level_for(longer, trial["level_l"]))):
                return finish_least(trial, checks)
    # longest pull-up that holds, to 5%
    trial = level_for(longest)
    miss = least_miss(trial)
    if miss is not None:
        failing, passing = longest, longest
        while passing == failing:
            passing = round(failing / 1.5, 2)
            if passing < 2.0:
                raise SizingError(f"switch_pair: no pull-up from 2 to {longest:g} um keeps both tails "
                                  f"{settings.margin * 1e3:.0f} mV over their edge at {least_imod * 1e3:g} mA; "
                                  f"best: {miss}")
            try:
                trial = level_for(passing, trial["level_l"])
            except SizingError as error:
                raise SizingError(f"{error}; with the last pull-up that had a level, {miss}") from None
            found = least_miss(trial)
            if found is not None:
                failing, miss = passing, found
        while failing - passing > 0.05 * passing:
            middle = round((failing + passing) / 2, 2)
            candidate = level_for(middle, trial["level_l"])
            if least_miss(candidate) is None:
                passing, trial = middle, candidate
            else:
                failing = middle
    return finish_least(trial, at_sizing_current(trial))


def size(kit, limits, stage, cell, settings=None, report=print):
    """Sizes of the switch pair, with the tail node's target and the checks at every corner."""
    settings = settings or Settings()
    corners = crossings(kit, limits)
    imod = max(limits.imod_ma) * 1e-3 * stage.imod_high
    low_supply = min(stage.laser_supplies)
    vo_low, where, res = out_low(kit, limits, stage, cell, low_supply)
    least_imod = min(limits.imod_ma) * 1e-3
    least_out = out_low(kit, limits, stage, cell, low_supply, least_imod)[0]

    # Tail node: the split of OUT low that gives the narrowest switches, whose gates the pre-driver
    # charges, with the tail no wider than its cap.
    spread = level_spread(kit, corners)
    trials = []
    for vt in np.arange(0.15, vo_low - 0.1, 0.01):
        widths = widths_for(kit, corners, settings, imod, vt, vo_low, spread)
        if widths and widths[1] <= settings.tail_max_width:
            trials.append((widths[0], round(float(vt), 3), widths))
    if not trials:
        raise SizingError(f"switch_pair: OUT low of {vo_low:.3f} V ({where}, resistors {res}, laser supply "
                          f"{low_supply} V) leaves no room for {settings.margin * 1e3:.0f} mV of margin on both "
                          f"the switch and a tail of at most {settings.tail_max_width:g} um")
    _, vt, (switch_width, tail_width) = min(trials)

    # Whole fingers of the references: the switch and the tail come in units of imset_ratio fingers,
    # so that each reference is whole fingers of the same width. The switch's finger width takes up
    # the rest, from 1 to 10 um; the tail keeps its own and grows by whole units.
    nfet, pfet = kit.device("nfet_01v8"), kit.device("pfet_01v8")
    tail_units = int(np.ceil(tail_width / (settings.imset_ratio * settings.tail_finger_w)))
    tail_fingers = settings.imset_ratio * tail_units

    def switch_fingers_for(width):
        finger_w = settings.switch_finger_w
        for _ in range(6):
            needed = max(width, max(imod / saturated_density(point(nfet, corner, settings.switch_l, finger_w),
                                                             vo_low - vt * spread[corner.name] - settings.margin,
                                                             settings.gain) for corner in corners))
            units = int(np.ceil(needed / (settings.imset_ratio * 10.0)))
            next_w = round(float(np.ceil(needed / (settings.imset_ratio * units) / 0.05) * 0.05), 3)
            if next_w == finger_w:
                break
            finger_w = next_w
        return finger_w, settings.imset_ratio * units

    # A wider switch lowers VIHREF and its own saturation edge, so the switch grows while VIHREF's
    # mirror lacks headroom or the switch its margin.
    pullup = None
    for growth in np.arange(1.0, 2.05, 0.1):
        switch_finger_w, switch_fingers = switch_fingers_for(switch_width * growth)
        try:
            sizes, checks = finish(kit, limits, corners, settings, imod, vo_low, vt, (switch_finger_w, switch_fingers),
                                   tail_fingers, (least_imod, least_out), pullup)
            break
        except NarrowSwitch as error:
            last, pullup = error, error.pullup_l
    else:
        raise last
    resistor = kit.resistor(LEVEL)
    mirror_fingers = sizes["mirror"][2]

    def device(model, l, finger_w, fingers):
        return {"model": model, "l_um": l, "finger_w_um": finger_w, "fingers": fingers}

    def replica(main, ratio):
        return device(nfet.model, main["l_um"], main["finger_w_um"], main["fingers"] // ratio)

    # switch A's gate when on at tt, which the pre-driver must charge (row 5, DR27)
    tt = nominal(limits)
    gate = ""
    if tt.name in checks:
        on = checks[tt.name]
        figures = point(nfet, tt, settings.switch_l, switch_finger_w)(on["vihref_v"] - on["tail_v"],
                                                                       vo_low - on["tail_v"])
        gate_pf = (figures["cgs"] + figures["cgd"] + figures["cgb"]) * switch_finger_w * switch_fingers * 1e12
        gate = f"; {gate_pf:.2f} pF of gate on switch A when on at tt, against 2.1 pF for the first stage's 1590 um (DR27)"
    report(f"switch_pair: OUT low {vo_low:.3f} V ({where}), tail node {vt:.3f} V, switches "
           f"{switch_fingers} x {switch_finger_w:g} um, tail {tail_fingers} x {settings.tail_finger_w:g} um{gate}")
    lowest = min(checks.items(), key=lambda item: min(item[1]["least_tail_v"], item[1]["least_tref_v"]))
    report(f"switch_pair: level resistor {sizes['level_l']:g} um with a pull-up of {sizes['pullup_l']:g} um from VDD; "
           f"at {least_imod * 1e3:g} mA the tail node sits at {lowest[1]['least_tail_v']:.3f} V and TREF at "
           f"{lowest[1]['least_tref_v']:.3f} V at their lowest ({lowest[0]})")
    switch = device(nfet.model, settings.switch_l, switch_finger_w, switch_fingers)
    tail = device(nfet.model, settings.tail_l, settings.tail_finger_w, tail_fingers)
    pair = {
        "imset_ratio": settings.imset_ratio, "vihref_ratio": settings.vihref_ratio,
        "tail_target_v": vt, "out_low_v": round(vo_low, 4),
        "switch": switch, "tail": tail,
        "reference_switch": replica(switch, settings.imset_ratio),
        "reference_tail": replica(tail, settings.imset_ratio),
        "vihref_switch": replica(switch, settings.vihref_ratio),
        "vihref_tail": replica(tail, settings.vihref_ratio),
        "vihref_mirror": device(pfet.model, settings.mirror_l, settings.mirror_finger_w, mirror_fingers),
        "level": {"model": resistor.model, "w_um": resistor.width, "l_um": sizes["level_l"]},
        "pullup": {"model": resistor.model, "w_um": resistor.width, "l_um": sizes["pullup_l"]},
    }
    return pair, checks



def imf_device(kit, name, device):
    """The kit's name for a device table on IMF, which must be a whole NMOS entry."""
    if not isinstance(device, dict):
        raise SizingError(f"switch_pair ramp: {name} is not a device table but {device!r}")
    for key in ("model", "l_um", "finger_w_um", "fingers"):
        if key not in device:
            raise SizingError(f"switch_pair ramp: {name} has no {key}")
    for key in ("l_um", "finger_w_um", "fingers"):
        if not isinstance(device[key], (int, float)) or isinstance(device[key], bool):
            raise SizingError(f"switch_pair ramp: {name} {key} must be a number, not {device[key]!r}")
    for kind in kit.device_kinds():
        if kit.device_kind(kind).model == device["model"] and kit.device_kind(kind).polarity == "n":
            return kind
    raise SizingError(f"switch_pair ramp: {name} is a {device['model']}, not an NMOS of kit {kit.name}")


def ramp(kit, limits, pair, extra_gates=(), settings=None):
    """The resistor from IMSET to IMF that, with the gates on IMF as its capacitor, turns a step of
    IMSET into a ramp of settings.ramp_time from 10 to 90% at tt. extra_gates are further device
    tables on IMF, such as the bias driver's tail. The gates are taken where the tail carries
    settings.ramp_imod, with every drain at the tail node's target."""
    settings = settings or Settings()
    tt = nominal(limits)
    resistor = kit.resistor(RAMP)

    # gates on IMF
    if not isinstance(pair, dict):
        raise SizingError(f"switch_pair ramp: the switch pair is not a table but {pair!r}")
    for key in ("tail", "vihref_tail", "tail_target_v"):
        if key not in pair:
            raise SizingError(f"switch_pair ramp: the switch pair has no {key}")
    drain_v = pair["tail_target_v"]
    if not isinstance(drain_v, (int, float)) or isinstance(drain_v, bool) or drain_v <= 0:
        raise SizingError(f"switch_pair ramp: tail_target_v must be a level above 0 V, not {drain_v!r}")
    gates = [("tail", pair["tail"]), ("vihref_tail", pair["vihref_tail"])]
    gates += [(f"extra gate {index + 1}", device) for index, device in enumerate(extra_gates)]
    kinds = [imf_device(kit, name, device) for name, device in gates]

    def figures(name, device, kind, gate_v=None):
        try:
            table = point(kit.device(kind), tt, device["l_um"], device["finger_w_um"])
            return table if gate_v is None else table(gate_v, drain_v)
        except KitError as error:
            raise SizingError(f"switch_pair ramp: {name}: {error}") from None

    # gate level at ramp_imod
    tail = pair["tail"]
    tail_table = figures("tail", tail, kinds[0])
    width = tail["finger_w_um"] * tail["fingers"]
    if width <= 0 or figures("tail", tail, kinds[0], 1.8)["id"] * width < settings.ramp_imod:
        raise SizingError(f"switch_pair ramp: the tail cannot carry {settings.ramp_imod * 1e3:g} mA at tt with "
                          f"its drain at {drain_v} V and its gate under 1.8 V")
    gate_v = table_vgs(tail_table, settings.ramp_imod / width, drain_v)

    # capacitance on IMF
    capacitance = 0.0
    for (name, device), kind in zip(gates, kinds):
        values = figures(name, device, kind, gate_v)
        gate = (values["cgs"] + values["cgd"] + values["cgb"]) * device["finger_w_um"] * device["fingers"]
        if gate <= 0:
            raise SizingError(f"switch_pair ramp: {name} puts {gate * 1e12:.4g} pF on IMF; every gate there "
                              f"must add capacitance")
        capacitance += gate

    # resistor for the ramp
    ohm = settings.ramp_time / (np.log(9) * capacitance)
    least = resistor.value(resistor.lengths[0], tt.res, tt.temp)
    most = resistor.value(resistor.lengths[-1], tt.res, tt.temp)
    if not least <= ohm <= most:
        raise SizingError(f"switch_pair ramp: a {settings.ramp_time * 1e6:g} us IMSET ramp on "
                          f"{capacitance * 1e12:.2f} pF at IMF needs {ohm / 1e3:.1f} kohm of {RAMP}, whose "
                          f"{resistor.lengths[0]:g} to {resistor.lengths[-1]:g} um give {least / 1e3:.2f} to "
                          f"{most / 1e3:.1f} kohm at tt")
    length = round(resistor.length_for(ohm, tt.res, tt.temp), 2)
    ohm = resistor.value(length, tt.res, tt.temp)
    return {"ramp": {"model": resistor.model, "w_um": resistor.width, "l_um": length},
            "ramp_ohm": round(ohm, 1), "ramp_pf": round(capacitance * 1e12, 3),
            "ramp_us": round(float(np.log(9) * ohm * capacitance * 1e6), 3), "ramp_gate_v": round(gate_v, 4)}
