"""Sizing of the replica's 1/r feed from VDDH, the servo's matched dividers and the filter on OUT's copy.

The replica's gate sits on VGB with Ma1's, and a thick-oxide PMOS mirror on VDDH feeds its drain (REPD) a
fixed copy of the constant-gm current, 1/r of Ma1's design current. The servo holds REPD at OUT's
filtered mean, each through a divider of equal units, so the replica runs at Ma1's mean drain voltage
and Ma1 copies its current r times.
"""

from dataclasses import dataclass

import numpy as np

from .kits import KitError
from .corners import SizingError, at_corner, crossings, device, mim_farad, mim_units, nominal, point, table_vgs

CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
DIVIDER = "res_xhigh_po_0p35"
THICK = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")


@dataclass
class Settings:
    # the NMOS mirror that pulls the copy of the bias current out of the thick diode
    sink_l: float = 1.0
    sink_finger_w: float = 5.0
    sink_fingers: int = 20
    # thick-oxide cascode, gate on VDD, which keeps the sink's drain under VDD
    cascode_l: float = 0.5
    cascode_finger_w: float = 5.0
    cascode_fingers: int = 4
    # long, because the output sits 0.3 to 0.6 V further from VDDH than the diode
    thick_l: float = 4.0
    thick_finger_w: float = 5.0
    thick_diode_fingers: tuple = (4, 32)
    ratio_tolerance: float = 0.005
    # each divider is top + bottom equal units; both take at most load_share of the replica's current
    # at 1/10 the servo's inputs sit at 0.1 to 0.2 V, and the loop's gain through the divider halves
    divider_top: int = 9
    divider_bottom: int = 1
    load_share: float = 0.005
    length_step: float = 0.5
    filter_hz: float = 0.5e6
    filter_side_max: float = 30.0



def mirror_fingers(ratio, span, tolerance):
    """Thick diode and output fingers whose ratio comes nearest `ratio`, the fewest within tolerance."""
    best = None
    for diode in range(span[0], span[1] + 1):
        out = max(int(round(ratio * diode)), 1)
        error = abs(out / diode / ratio - 1)
        if best is None or error < best[0] - 1e-12:
            best = (error, diode, out)
        if error <= tolerance:
            return diode, out
    raise SizingError(f"replica feed: no thick mirror from {span[0]} to {span[1]} diode fingers gives "
                      f"{ratio:.4f} within {tolerance:.1%}; best {best[2]}/{best[1]}, {best[0]:.2%} off")


def size(kit, limits, stage, cell, bias, bias_points, out_means, settings=None, report=print):
    """The feed, the dividers and the filter. out_means is OUT's least and greatest mean over the two
    data states, over corners, laser supplies and Imod; stage carries Ma1's current by corner."""
    settings = settings or Settings()
    low, high = out_means
    if not 0 < low < high:
        raise SizingError(f"replica feed: OUT's mean must run from a lower to a higher level above 0 V, "
                          f"not {low!r} to {high!r}")
    nfet, pfet = kit.device("nfet_01v8"), kit.device("pfet_01v8")
    cascode_model, thick_model = (kit.thick_device(name).model for name in THICK)
    resistor = kit.resistor(DIVIDER)
    tt = nominal(limits)
    everywhere = crossings(kit, limits)
    top_name = max(bias_points, key=lambda name: bias_points[name]["current_ua"])
    ratio = stage.replica_ratio

    # the feed: a copy of MP2, the NMOS sink, the cascode and the thick mirror
    mp2 = bias["mp2"]
    copy = device(pfet.model, mp2["l_um"], mp2["finger_w_um"], mp2["fingers"])
    sink = device(nfet.model, settings.sink_l, settings.sink_finger_w, settings.sink_fingers)
    cascode = device(cascode_model, settings.cascode_l, settings.cascode_finger_w, settings.cascode_fingers)
    replica_current = at_corner(stage, next(c for c in everywhere if c.name == top_name)).ma1_current / ratio
    wanted = replica_current / (bias_points[top_name]["current_ua"] * 1e-6)
    diode_fingers, out_fingers = mirror_fingers(wanted, settings.thick_diode_fingers, settings.ratio_tolerance)
    thick_diode = device(thick_model, settings.thick_l, settings.thick_finger_w, diode_fingers)
    thick_out = device(thick_model, settings.thick_l, settings.thick_finger_w, out_fingers)
    chain = copy["fingers"] / mp2["fingers"] * out_fingers / diode_fingers

    # the replica sits at OUT's mean, so it must stay saturated at the lowest mean
    gains = []
    for corner in everywhere:
        table = point(nfet, corner, cell.ma1_l, cell.ma1_finger_w)
        current = at_corner(stage, corner).ma1_current
        width = cell.ma1_finger_w * cell.fingers
        source = current * stage.rds
        values = table(table_vgs(table, current / width, low - source), low - source)
        gain = values["gm"] / values["gds"]
        gains.append(gain)
        if gain < stage.drain_gain:
            raise SizingError(f"replica at {corner.name}: with REPD at OUT's lowest mean, {low:.3f} V, its gm/gds "
                              f"is {gain:.2f}, under {stage.drain_gain:g}")

    # dividers: the replica's least current against what the top of REPD's range draws, in as many
    # units of the same ratio as the resistor table's longest unit needs
    least = min(at_corner(stage, corner).ma1_current / ratio for corner in everywhere)
    for scale in range(1, 9):
        top, bottom = settings.divider_top * scale, settings.divider_bottom * scale
        units = top + bottom
        try:
            length = resistor.length_for(high / (settings.load_share * least) / units, tt.res, tt.temp)
        except KitError:
            continue
        length = round(length / settings.length_step) * settings.length_step
        while length <= resistor.lengths[-1]:
            drawn = min(resistor.value(length, res, corner.temp) for corner in everywhere for res in ("low", "high"))
            if high / (units * drawn) <= settings.load_share * least:
                break
            length += settings.length_step
        else:
            continue
        break
    else:
        raise SizingError(f"replica feed: no divider of up to {units} units of {resistor.lengths[-1]:g} um keeps its "
                          f"load under {settings.load_share:.1%} of the replica's current")
    unit_tt = resistor.value(length, tt.res, tt.temp)
    share = high / (units * drawn) / least
    divider_ratio = bottom / units

    # filter on OUT's divided copy
    thevenin = unit_tt * top * bottom / units
    side, count = mim_units(1 / (2 * np.pi * thevenin * settings.filter_hz), settings.filter_side_max, tt.res)
    capacitance = mim_farad(side, side, count, tt.res)

    result = {
        "bias_copy": copy, "sink_diode": sink, "sink": dict(sink), "cascode": cascode,
        "thick_diode": thick_diode, "thick_out": thick_out,
        "divider": {"model": resistor.model, "w_um": resistor.width, "l_um": length},
        "filter": {"model": CAPACITOR, "w_um": side, "l_um": side, "multiplier": count},
        "divider_top": top,
        "divider_bottom": bottom,
        "divider_ratio": round(divider_ratio, 6),
        "divider_kohm": round(units * unit_tt * 1e-3, 1),
        "load_pct": round(share * 100, 3),
        "filter_pf": round(capacitance * 1e12, 3),
        "filter_hz": round(1 / (2 * np.pi * thevenin * capacitance), -2),
        "chain_ratio": round(chain, 6),
        "ma1_per_bias": round(ratio * chain, 4),
        "replica_ua": round(replica_current * 1e6, 1),
        "common_mode_v": [round(low * divider_ratio, 4), round(high * divider_ratio, 4)],
        "replica_gain_min": round(min(gains), 3),
        "at": top_name,
    }
    report(f"replica: feed {copy['fingers']}/{mp2['fingers']} of MP2 through a thick mirror of {out_fingers}/"
           f"{diode_fingers}, {result['replica_ua']:g} uA into REPD at {top_name} ({chain * ratio:.3f} times the bias "
           f"current for Ma1); dividers {units} x {unit_tt * 1e-3:.0f} kohm, {share:.2%} of the replica's least "
           f"current; OUTF filter {result['filter_pf']:g} pF, {result['filter_hz'] * 1e-3:.0f} kHz; the servo's inputs "
           f"at {result['common_mode_v'][0]:.3f} to {result['common_mode_v'][1]:.3f} V")
    return result


def path_gain(kit, corner, cell, stage, feed):
    """Low-frequency gain from VGB to the servo's REPD input through the replica: its gm over the
    conductance at REPD (the replica's own, and the dividers'), times the divider's ratio. The thick
    mirror's output conductance is left out, so this reads high."""
    table = point(kit.device("nfet_01v8"), corner, cell.ma1_l, cell.ma1_finger_w)
    ratio = stage.replica_ratio
    current = at_corner(stage, corner).ma1_current
    width = cell.ma1_finger_w * cell.fingers / ratio
    mean = sum(feed["common_mode_v"]) / 2 / feed["divider_ratio"]
    drain = mean - current * stage.rds
    values = table(table_vgs(table, current / ratio / width, drain), drain)
    divider = kit.resistor(DIVIDER).value(feed["divider"]["l_um"], corner.res, corner.temp)
    conductance = values["gds"] * width + 1 / ((feed["divider_top"] + feed["divider_bottom"]) * divider)
    return values["gm"] * width / conductance * feed["divider_ratio"]
