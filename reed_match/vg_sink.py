"""Sizing of the drains that hold VG at DC: the fixed source, the cascoded sink, and the sink's reference,
which sums a constant part, minus a copy of Imod/k, plus the servo's correction."""

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from .corners import Corner, SizingError, crossings, drain_current, nominal, point, saturated_vgs, table_vgs


class Unsaturated(SizingError):
    """A stop that a wider cascode, or a wider sink and reference, would mend."""

    def __init__(self, message, part="cascode"):
        super().__init__(message)
        self.part = part


@dataclass
class Settings:
    """Choices for the VG drains."""

    source_finger_w: float = 5.0
    cascode_finger_w: float = 5.0
    mirror_l: float = 0.5
    mirror_finger_w: float = 3.0
    # the sink's reference carries 1/ratio of the sink's current, within these
    ratios: tuple = (10.0, 40.0)
    sink_l: float = 0.5
    # the sink under its cascode may carry this much less than its reference times the ratio
    mirror_loss: float = 0.1
    # least current of the diode that biases the sink's cascode, in fingers of the bias mirror
    cascode_bias_fingers: int = 2
    diode_l: float = 0.15
    # the servo's correction is sized this share of its range away from either end, and must hold
    # at least the checked share
    servo_margin: float = 0.15
    servo_checked: float = 0.1
    # the sink's cascode holds the node under it here, and its gate diode's PMOS feed needs gate_room
    # under the lowest VDD
    node_v: float = 0.25
    node_margin: float = 0.1
    # the constant-gm current runs up to 10% under the tables' figure in the stage, which takes the
    # cascode's gate down by about this much
    gate_error: float = 0.06
    # and the cascode and the sink are checked at this much more than each case's current, because
    # at ff_cold the stage ran the cascode 10% under the tables' current at its gate
    sink_margin: float = 1.3
    gate_room: float = 0.45
    # the servo amplifier's output swings this close to either rail with its second stage saturated
    servo_swing_margin: float = 0.2
    steering_density: float = 20e-6
    steering_node_v: float = 0.35
    steering_finger_w: float = 4.0


def device(model, l, finger_w, fingers):
    return {"model": model, "l_um": l, "finger_w_um": round(finger_w, 3), "fingers": int(fingers)}


def width(table):
    return table["finger_w_um"] * table["fingers"]


def finger_current(bias, corner_current):
    """Current of one finger of the bias's PMOS mirror at a corner, where the bias carries corner_current."""
    return corner_current / bias["mp2"]["fingers"]


def size(kit, limits, stage, drains, cases, bias, bias_points, k, pair, settings=None, report=print):
    """The VG drains from the tool's sizes of the source and the sink, the sink's reference, the servo's
    steering pair and the cascode's bias, then the checks of every case."""
    settings = settings or Settings()
    nfet, pfet = kit.device("nfet_01v8"), kit.device("pfet_01v8")
    tt = nominal(limits)
    current_tt = bias_points[tt.name]["current_ua"] * 1e-6
    top = max(point["current_ua"] for point in bias_points.values()) * 1e-6
    drain_l = stage.drain_l

    # Source: one PMOS, mirrored from a diode that a copy of the IMSET reference's tail pulls down, so it
    # carries a share of Imod. Its share is whole fingers over the tail's 1/imset_ratio reference.
    source = drains["source"]
    tail = pair["tail"]
    tail_fingers = tail["fingers"]
    source_fingers = int(np.ceil(source["width"] / settings.source_finger_w))
    pull_fingers = int(np.ceil(source["share"] * tail_fingers / source_fingers))
    share = source_fingers * pull_fingers / tail_fingers
    sizes = {
        "source": device(pfet.model, drain_l, settings.source_finger_w, source_fingers),
        "source_diode": device(pfet.model, drain_l, settings.source_finger_w, 1),
        "source_pull": device(nfet.model, tail["l_um"], tail["finger_w_um"], pull_fingers),
    }

    # Sink: the cascode at VG over a sink at the mirror length, and the reference diode. The cascode
    # runs at the density that its gate, a diode under the lowest VDD, can reach with the node under
    # it at node_v; the tool's budget took it at the highest density that still saturates.
    sink = drains["sink"]
    node = settings.node_v
    slow = Corner("ss_cold", "ss", 0.0, kit.vdd_min, "nom")
    vg_min = min(case["vg_v"] for case in cases)
    table = point(nfet, slow, drain_l, settings.cascode_finger_w)
    cascode_vgs = min(saturated_vgs(table, vg_min - node, stage.drain_gain),
                      kit.vdd_min - settings.gate_room - node)
    cascode_fingers = int(np.ceil(sink["current"] / table(cascode_vgs, vg_min - node)["id"]
                                  / settings.cascode_finger_w))
    sizes["cascode"] = device(nfet.model, drain_l, settings.cascode_finger_w, cascode_fingers)
    mirror = point(nfet, slow, settings.sink_l, settings.mirror_finger_w)
    sink_vgs = saturated_vgs(mirror, node - settings.node_margin, stage.drain_gain)
    sink_fingers = int(np.ceil(sink["current"] / mirror(sink_vgs, node - settings.node_margin)["id"]
                               / settings.mirror_finger_w))

    # The sink falls by Imod/k less the source's share as Imod rises, so a copy of that much Imod pulls
    # whole fingers of the IMSET reference's tail from the reference node, and the sink's ratio is chosen
    # to make the copy whole: M x fingers x Imod/tail_fingers = (1/k - share) Imod.
    slope = 1 / k - share
    if slope <= 0:
        raise SizingError(f"vg_sink: the source's share of Imod, {share:.3f}, is not under 1/k = {1 / k:.3f}")
    best = None
    for reference_fingers in range(1, 65):
        for copy_fingers in range(1, 65):
            ratio = tail_fingers * slope / copy_fingers
            fingers = round(ratio * reference_fingers)
            if fingers < sink_fingers or not settings.ratios[0] <= ratio <= settings.ratios[1]:
                continue
            error = abs(fingers / reference_fingers / ratio - 1)
            key = (round(error, 3), fingers)
            if best is None or key < best[0]:
                best = (key, reference_fingers, copy_fingers, fingers)
    if best is None:
        raise SizingError(f"vg_sink: no whole-finger reference copies {slope:.4f} Imod onto a sink of "
                          f"{sink_fingers} fingers")
    _, reference_fingers, copy_fingers, sink_fingers = best
    ratio = sink_fingers / reference_fingers
    sizes["sink"] = device(nfet.model, settings.sink_l, settings.mirror_finger_w, sink_fingers)
    sizes["reference"] = device(nfet.model, settings.sink_l, settings.mirror_finger_w, reference_fingers)
    sizes["imod_copy"] = device(nfet.model, pair["tail"]["l_um"], pair["tail"]["finger_w_um"], copy_fingers)

    # The cascode's gate is one long diode from a PMOS copy of the bias mirror, at the voltage that puts
    # the node under the cascode at node_v with the largest sink current at tt. A stack of diode
    # copies would put that node a whole Vgs up, past VG.
    table = point(nfet, tt, drain_l, settings.cascode_finger_w)
    largest_tt = sink["current"]
    gate_vgs = table_vgs(table, largest_tt / width(sizes["cascode"]), tt.vdd / 2)
    values = table(gate_vgs, 0.5)
    target = node + gate_vgs + min(max(values["gmb"] / values["gm"], 0.0), 0.6) * node
    diode = point(nfet, tt, settings.diode_l, 1.0)
    bias_fingers = max(settings.cascode_bias_fingers,
                       int(round(diode(target, target)["id"] * 1.0 / finger_current(bias, current_tt))))
    diode_w = bias_fingers * finger_current(bias, current_tt) / diode(target, target)["id"]
    sizes["cascode_bias"] = device(pfet.model, settings.mirror_l, settings.mirror_finger_w, bias_fingers)
    sizes["cascode_diode"] = device(nfet.model, settings.diode_l, max(diode_w, 1.0), 1)

    # The servo steers the tail of an NMOS pair, a copy of Ms1 on VB, between the reference node and
    # VDD; the pair's other gate is VB, so its steering span sits inside the amplifier's swing. Both
    # the constant part and that tail follow the bias current, so in the bias's own units the pull
    # must stay inside the tail with the margin at every case:
    # pull = constant - (Imod copy + sink/ratio), from margin x tail to (1 - margin) x tail.
    corners = {corner.name: corner for corner in crossings(kit, limits)}
    scales = {case["corner"]: stage.ma1_ratio.get(case["corner"], 1.0) for case in cases}
    taken = [((share * case["imod_ma"] * 1e-3 - case["feed_ma"] * 1e-3) / ratio
              + case["imod_ma"] * 1e-3 * copy_fingers / tail_fingers) / scales[case["corner"]] for case in cases]
    margin = settings.servo_margin
    tail_needed = (max(taken) - min(taken)) / (1 - 2 * margin)
    top_name = max(bias_points, key=lambda name: bias_points[name]["current_ua"])
    one = {"servo_tail": device(nfet.model, bias["ms1"]["l_um"], bias["ms1"]["finger_w_um"], 1)}
    tail_finger = steering_tail(kit, corners[top_name], one, bias_points[top_name]["vb_v"], settings)
    servo_tail_fingers = int(np.ceil(tail_needed / tail_finger))
    servo_tail = servo_tail_fingers * tail_finger
    constant_fingers = int(round((max(taken) + margin * servo_tail + (servo_tail - tail_needed) / 2) / finger_current(bias, top)))
    ms1 = bias["ms1"]
    sizes["constant"] = device(pfet.model, settings.mirror_l, settings.mirror_finger_w, constant_fingers)
    sizes["servo_tail"] = device(nfet.model, ms1["l_um"], ms1["finger_w_um"], servo_tail_fingers)
    pair_fingers = max(1, int(np.ceil(servo_tail / settings.steering_density / settings.steering_finger_w)))
    sizes["servo_pair"] = device(nfet.model, ms1["l_um"], settings.steering_finger_w, pair_fingers)

    result = dict(sizes, ratio=ratio, source_share=round(share, 4),
                  servo_swing_v=settings.servo_swing_margin,
                  constant_ua=round(constant_fingers * finger_current(bias, top) * 1e6, 1))
    # The cascode grows while it or the sink under it leaves saturation at some case, with its gate
    # taken gate_error under the tables' figure.
    for _ in range(20):
        try:
            result["checks"] = check(kit, limits, stage, result, cases, bias, bias_points, pair, settings)
            break
        except Unsaturated as stop:
            if stop.part == "sink":
                for name in ("sink", "reference"):
                    result[name] = sizes[name] = dict(sizes[name], fingers=sizes[name]["fingers"] * 2)
                ratio = result["ratio"]
                continue
            cascode_fingers = int(np.ceil(cascode_fingers * 1.1))
            result["cascode"] = sizes["cascode"] = device(nfet.model, drain_l, settings.cascode_finger_w,
                                                          cascode_fingers)
    else:
        result["checks"] = check(kit, limits, stage, result, cases, bias, bias_points, pair, settings)
    worst = min(result["checks"]["servo_margin"], key=lambda entry: entry[0])
    report(f"vg_sink: source {source_fingers} x {settings.source_finger_w:g} um at {share:.3f} Imod, cascode "
           f"{cascode_fingers} x {settings.cascode_finger_w:g} um, sink {result['sink']['fingers']}:"
           f"{result['reference']['fingers']}, Imod copy "
           f"{copy_fingers} fingers, constant part {constant_fingers} fingers, servo tail {servo_tail_fingers} "
           f"fingers; least servo margin {worst[0] * 100:.0f}% of its range ({worst[1]})")
    return result


def steering_tail(kit, corner, sizes, vb, settings):
    """The servo pair's tail, a copy of Ms1 on VB with its drain near steering_node_v."""
    tail = sizes["servo_tail"]
    table = point(kit.device("nfet_01v8"), corner, tail["l_um"], tail["finger_w_um"])
    return drain_current(table, width(tail), vb, settings.steering_node_v)


def check(kit, limits, stage, sizes, cases, bias, bias_points, pair, settings):
    """At every case: the servo's correction within its range with the margin, the source and the sink
    cascode saturated, and the sink device under the cascode above its edge."""
    nfet, pfet = kit.device("nfet_01v8"), kit.device("pfet_01v8")
    corners = {corner.name: corner for corner in crossings(kit, limits)}
    top = max(point["current_ua"] for point in bias_points.values()) * 1e-6
    ratio = sizes["ratio"]
    tail_fingers = pair["tail"]["fingers"]
    margins, cascode, losses, gains = [], {}, [], []
    for case in cases:
        corner = corners[case["corner"]]
        share = stage.ma1_ratio.get(corner.name, 1.0)
        finger = finger_current(bias, top) * share
        imod = case["imod_ma"] * 1e-3
        source = sizes["source_share"] * imod
        sink = source - case["feed_ma"] * 1e-3
        if sink <= 0:
            raise SizingError(f"vg_sink at {corner.name}: the source feeds {source * 1e3:.2f} mA where VG needs "
                              f"{case['feed_ma']:.2f} mA, so the sink would have to source")
        k_copy = imod * sizes["imod_copy"]["fingers"] / tail_fingers
        pull = sizes["constant"]["fingers"] * finger - k_copy - sink / ratio
        reach = steering_tail(kit, corner, sizes, bias_points[corner.name]["vb_v"], settings)
        margin = min(pull, reach - pull) / reach
        where = (f"{corner.name}, resistors {case['res']}, laser supply {case['supply']} V, Imod {case['imod_ma']:g} "
                 f"mA, switch {case['state']}")
        if margin < settings.servo_checked:
            raise SizingError(f"vg_sink at {where}: the servo pulls {pull * 1e6:.0f} uA of its {reach * 1e6:.0f} uA "
                              f"from the sink's reference, {margin * 100:.0f}% from an end; best {margin * 100:.0f}%")
        margins.append((margin, where))

        # the source mirrors its diode only while saturated
        table = point(pfet, corner, sizes["source"]["l_um"], sizes["source"]["finger_w_um"])
        vsd = corner.vdd - case["vg_v"]
        vsg = table_vgs(table, source / width(sizes["source"]), max(vsd, 0.02))
        values = table(vsg, vsd)
        gains.append(values["gm"] / values["gds"])
        if gains[-1] < stage.drain_gain:
            raise SizingError(f"vg_sink at {where}: the source is out of saturation with {vsd:.3f} V across it")

        # the cascode's node, from its gate at that corner
        if corner.name not in cascode:
            cascode[corner.name] = cascode_gate(kit, corner, sizes, bias, finger)
        gate = cascode[corner.name] - settings.gate_error
        sink *= settings.sink_margin
        table = point(nfet, corner, sizes["cascode"]["l_um"], sizes["cascode"]["finger_w_um"])
        cascode_w = width(sizes["cascode"])
        if drain_current(table, cascode_w, gate, case["vg_v"]) < sink:
            raise Unsaturated(f"vg_sink at {where}: the sink's cascode cannot carry {sink * 1e3:.2f} mA under its "
                              f"gate at {gate:.3f} V")
        node = brentq(lambda x: drain_current(table, cascode_w, gate - x, case["vg_v"] - x, vsb=x) - sink,
                      0.0, case["vg_v"] - 0.01, xtol=1e-5)
        values = table(min(gate - node, 1.8), case["vg_v"] - node)
        if values["gm"] / values["gds"] < stage.drain_gain:
            raise Unsaturated(f"vg_sink at {where}: the sink's cascode is out of saturation with "
                              f"{case['vg_v'] - node:.3f} V across it")
        # the sink sits at the reference diode's gate, and must be saturated there
        sink_table = point(nfet, corner, sizes["sink"]["l_um"], sizes["sink"]["finger_w_um"])
        reference_w = width(sizes["reference"])
        vgs = brentq(lambda v: sink_table(v, v)["id"] * reference_w - sink / ratio, 0.05, 1.8, xtol=1e-6)
        values = sink_table(vgs, node)
        carried = values["id"] * width(sizes["sink"])
        losses.append(1 - carried / sink)
        if values["gm"] / values["gds"] < stage.drain_gain or losses[-1] > settings.mirror_loss:
            raise Unsaturated(f"vg_sink at {where}: the sink carries {carried * 1e3:.2f} of {sink * 1e3:.2f} mA with "
                              f"{node:.3f} V across it", part="sink" if node >= settings.node_v else "cascode")
    return {"servo_margin": margins, "cascode_gate_v": cascode, "sink_loss": losses, "source_gain": gains}


def cascode_gate(kit, corner, sizes, bias, finger):
    """The cascode's gate: its diode at the diode's current at that corner. The PMOS that feeds it
    mirrors the bias's diode, so it must stay saturated above the gate."""
    nfet, pfet = kit.device("nfet_01v8"), kit.device("pfet_01v8")
    feed = sizes["cascode_bias"]
    current = feed["fingers"] * finger
    diode = sizes["cascode_diode"]
    table = point(nfet, corner, diode["l_um"], diode["finger_w_um"])
    gate = brentq(lambda v: drain_current(table, width(diode), v, v) - current, 0.05, 1.8, xtol=1e-6)
    mirror = point(pfet, corner, feed["l_um"], feed["finger_w_um"])
    vsg = brentq(lambda v: mirror(v, v)["id"] * feed["finger_w_um"] - finger, 0.05, 1.8, xtol=1e-6)
    values = mirror(vsg, max(corner.vdd - gate, 0.02))
    edge = 2 * values["id"] / values["gm"]
    if corner.vdd - gate < edge + 0.05:
        raise SizingError(f"vg_sink at {corner.name}: the cascode's gate sits at {gate:.3f} V, which leaves "
                          f"{corner.vdd - gate:.3f} V for its PMOS feed; it needs {edge + 0.05:.3f} V")
    return gate
