"""Sizing of the constant-gm bias, the beta multiplier on RREF that sets Ma2's gate."""

import numpy as np
from scipy.optimize import brentq

from .corners import SizingError, crossings, drain_current, nominal, point
from .termination import ma2_gate, ma2_rds

E96 = np.array([100, 102, 105, 107, 110, 113, 115, 118, 121, 124, 127, 130, 133, 137, 140, 143, 147, 150,
                154, 158, 162, 165, 169, 174, 178, 182, 187, 191, 196, 200, 205, 210, 215, 221, 226, 232,
                237, 243, 249, 255, 261, 267, 274, 280, 287, 294, 301, 309, 316, 324, 332, 340, 348, 357,
                365, 374, 383, 392, 402, 412, 422, 432, 442, 453, 464, 475, 487, 499, 511, 523, 536, 549,
                562, 576, 590, 604, 619, 634, 649, 665, 681, 698, 715, 732, 750, 768, 787, 806, 825, 845,
                866, 887, 909, 931, 953, 976])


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
