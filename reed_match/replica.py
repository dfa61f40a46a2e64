"""Sizing of the replica's current reference and its drain feed.

The replica's gate sits on VGB, with Ma1's, and its drain is fed from OUT through a poly resistor, with a MIM capacitor
at the drain, so it sees the mean of OUT less the resistor's drop. The servo holds the voltage across the
replica's Ma2 copy (REPS) on CAL, a second copy of it on a PMOS copy of the constant-gm current, so the
replica carries CAL's current and Ma1 r times that, less what the drop takes.
"""

from dataclasses import dataclass

import numpy as np

from . import termination
from .corners import SizingError, Z0, crossings, nominal, point, table_vgs

CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
# the kit's MIM: ca (W + dw)(L + dw) per unit at nominal
MIM_DENSITY = 2.0e-15
MIM_GROW = 0.15


@dataclass
class Settings:
    # the drain resistor as a multiple of Z0: above its pole it shunts OUT
    feed_z0: float = 40.0
    # the feed's pole, well under the 39 MHz of PRBS7's longest run at 5 Gb/s
    pole_hz: float = 8e6
    unit_um: float = 30.0
    # share of the replica's current that a PMOS copy feeds into its drain beside the resistor
    help_share: float = 0.8
    mirror_l: float = 0.5
    mirror_finger_w: float = 3.0


def size(kit, limits, stage, cell, bias, bias_points, pair_out, settings=None, report=print):
    """The drain feed, then the PMOS copy into CAL that holds Ma1 at the design current at the corner of
    the largest bias current. pair_out is OUT's (high, low) level there with switch A off and on."""
    settings = settings or Settings()
    nfet, pfet = kit.device("nfet_01v8"), kit.device("pfet_01v8")
    resistor = kit.resistor("res_high_po_5p73")
    tt = nominal(limits)
    top_name = max(bias_points, key=lambda name: bias_points[name]["current_ua"])
    corners = {corner.name: corner for corner in crossings(kit, limits)}
    top = corners[top_name]

    # drain feed
    ohm = settings.feed_z0 * Z0
    feed_l = round(resistor.length_for(ohm, tt.res, tt.temp), 2)
    units = int(np.ceil(1 / (2 * np.pi * ohm * settings.pole_hz)
                        / (MIM_DENSITY * (settings.unit_um + MIM_GROW) ** 2)))
    capacitor = {"model": CAPACITOR, "w_um": settings.unit_um, "l_um": settings.unit_um, "multiplier": units}

    # Ma1 over the replica at the same gate, with the replica's drain lower by the feed's drop
    # A PMOS copy of the bias current feeds most of the replica's current into its drain, so that the
    # resistor drops little even in a static state with OUT low, where the drain follows OUT down.
    ratio = stage.replica_ratio
    current = stage.ma1_current
    replica_current = current / ratio
    table = point(nfet, top, cell.ma1_l, cell.ma1_finger_w)
    rds = termination.ma2_rds(kit, top, stage, cell.fingers, bias_points[top_name]["vb_v"])
    mean_out = sum(pair_out) / 2
    drop = replica_current * (1 - settings.help_share) * resistor.value(feed_l, top.res, top.temp)
    vs = current * rds
    vgs = table_vgs(table, current / cell.ma1_width, mean_out - vs)
    share = table(vgs, mean_out - vs - drop)["id"] / table(vgs, mean_out - vs)["id"]
    replica_current *= share
    values = table(vgs, mean_out - vs - drop)
    if values["gm"] / values["gds"] < stage.drain_gain:
        raise SizingError(f"replica at {top_name}: its drain sits {drop:.3f} V under the mean of OUT, which takes "
                          f"it out of saturation")

    # CAL's PMOS copies the bias's diode in whole fingers at its own Vds
    mirror = point(pfet, top, settings.mirror_l, settings.mirror_finger_w)
    finger = bias_points[top_name]["current_ua"] * 1e-6 / bias["mp2"]["fingers"]
    vsg = table_vgs(mirror, finger / settings.mirror_finger_w, 1.0)
    for _ in range(3):
        vsg = table_vgs(mirror, finger / settings.mirror_finger_w, vsg)
    cal_v = replica_current * rds * ratio
    per_finger = mirror(vsg, top.vdd - cal_v)["id"] * settings.mirror_finger_w
    cal_fingers = int(round(replica_current / per_finger))
    help_fingers = int(round(cal_fingers * settings.help_share))

    # the drain in the static state with OUT low, where the replica must still be saturated
    low_drain = min(pair_out) - drop
    values = table(vgs, max(low_drain - vs, 0.02))
    if values["gm"] / values["gds"] < stage.drain_gain:
        raise SizingError(f"replica at {top_name}: with OUT low at {min(pair_out):.3f} V its drain sits at "
                          f"{low_drain:.3f} V, out of saturation")
    result = {
        "feed": {"model": resistor.model, "w_um": resistor.width, "l_um": feed_l},
        "hold": capacitor,
        "cal_mirror": {"model": pfet.model, "l_um": settings.mirror_l, "finger_w_um": settings.mirror_finger_w,
                       "fingers": cal_fingers},
        "help_mirror": {"model": pfet.model, "l_um": settings.mirror_l, "finger_w_um": settings.mirror_finger_w,
                        "fingers": help_fingers},
        "feed_ohm": round(resistor.value(feed_l, tt.res, tt.temp), 1),
        "hold_pf": round(units * MIM_DENSITY * (settings.unit_um + MIM_GROW) ** 2 * 1e12, 2),
        "drop_v": round(drop, 3),
        "replica_share": round(share, 4),
        "cal_ua": round(cal_fingers * per_finger * 1e6, 1),
        "at": top_name,
    }
    report(f"replica: drain feed {result['feed_ohm']:g} ohm with {result['hold_pf']:g} pF, {drop * 1e3:.0f} mV "
           f"under the mean of OUT at {top_name}, where the replica carries {share:.3f} of Ma1/{ratio}; CAL "
           f"{cal_fingers} fingers, {result['cal_ua']:g} uA")
    return result
