"""The rest of the output stage around the termination and the switch pair: the VG drains, the bias
driver, the servo amplifier and the replica's reference, with the checks that only the whole stage has."""

from scipy.optimize import brentq

from . import bias_driver, replica, servo_amp, vg_sink
from .corners import LASER_SUPPLY, SizingError, at_corner, crossings, drain_current, nominal, point, table_vgs
from .termination import predict_cell, static_state


def size(kit, limits, settings, cell, result, report=print, keep_going=False):
    """Sizes of the stage's other cells from the tool's termination, bias and switch pair. A figure of
    the whole stage that misses what the termination was sized with stops the tool, or with keep_going
    is recorded in result["unmet"]."""
    bias, bias_points, pair = result["bias"], result["bias_points"], result["switch_pair"]
    top_name = max(bias_points, key=lambda name: bias_points[name]["current_ua"])
    corners = {corner.name: corner for corner in crossings(kit, limits)}
    k = result["k"]
    unmet = result.setdefault("unmet", {})

    sink = vg_sink.size(kit, limits, settings, result["drains"], result["cases"], bias, bias_points, k, pair,
                        report=report)
    mirror = dict(bias["mp2"], current_ua=bias["current_ua"])
    servo = servo_amp.size(kit, limits, mirror)
    vihref = {name: values["vihref_v"] for name, values in result["switch_checks"].items()}
    driver = bias_driver.size(kit, limits, k, vihref, pair["imset_ratio"])

    # OUT in both static states at the corner of the largest bias, for the replica's drain
    table = point(kit.device("nfet_01v8"), corners[top_name], cell.ma1_l, cell.ma1_finger_w)
    rg = kit.resistor("res_high_po_5p73").value(cell.rg_l, corners[top_name].res, corners[top_name].temp)
    stage_top = at_corner(settings, corners[top_name])
    levels = [static_state(table, cell, stage_top, rg, settings.rds, sunk, LASER_SUPPLY)[0]
              for sunk in (0.0, max(limits.imod_ma) * 1e-3)]
    feed = replica.size(kit, limits, settings, cell, bias, bias_points, levels, report=report)

    # what the stage puts at VG beside Ma1, at tt
    load = vg_load(kit, limits, settings, cell, sink, driver)
    carried = result["c_vg"]
    report(f"stage: {load['capacitance'] * 1e15:.0f} fF at VG against {carried * 1e15:.0f} fF carried in Zin(s), "
           f"and {1 / load['conductance']:.0f} ohm from VG to ground")
    if load["capacitance"] > carried * 1.05:
        message = (f"the stage puts {load['capacitance'] * 1e15:.0f} fF at VG, over the {carried * 1e15:.0f} fF "
                   f"that the termination's sizing carried in Zin(s); best {load['capacitance'] * 1e15:.0f} fF")
        if not keep_going:
            raise SizingError(f"stage: {message}")
        unmet["vg_capacitance"] = message

    # The stage's own prediction at the locked corners, with its Ma1 current, VG load and drain feed. The
    # bias driver's tail is a fixed copy of Imod, so k stays at its tt value at every corner.
    k_fixed = pair["tail"]["fingers"] / driver["tail"]["fingers"] if driver else k
    shunt = {"g_vg": load["conductance"], "r_shunt": feed["feed_ohm"], "c_shunt": feed["hold_pf"] * 1e-12}
    stage_predictions = {}
    for corner in limits.corners:
        prediction = predict_cell(kit, corner, cell, at_corner(settings, corner), cell.rg_l,
                                  vb=bias_points[corner.name]["vb_v"], c_out=settings.out_cap,
                                  c_vg=load["capacitance"], stage=shunt, fixed_k=k_fixed)
        stage_predictions[corner.name] = prediction
    zout = [(value + settings.extraction_zout_ohm, name) for name, prediction in stage_predictions.items()
            for value in prediction.zout_ohm]
    centre = (limits.zout_min + limits.zout_max) / 2
    worst = max(zout) if max(zout)[0] - centre > centre - min(zout)[0] else min(zout)
    if not limits.zout_min <= worst[0] <= limits.zout_max:
        message = (f"|Zout| of the stage reaches {worst[0]:.1f} ohm at {worst[1]} with the VG drains' "
                   f"conductance, the extraction allowance included; best {worst[0]:.1f} ohm")
        if not keep_going:
            raise SizingError(f"row termination_impedance: {message}")
        unmet["termination_impedance"] = message
    rl = min((prediction.rl_min_db - settings.extraction_rl_db, name) for name, prediction in stage_predictions.items())
    if rl[0] < limits.return_loss_min:
        message = (f"the stage's least return loss is {rl[0]:.2f} dB at {rl[1]} with {load['capacitance'] * 1e15:.0f} fF "
                   f"at VG, the extraction allowance included; best {rl[0]:.2f} dB")
        if not keep_going:
            raise SizingError(f"row return_loss: {message}")
        unmet["return_loss"] = message
    share = min((prediction.share_pct, name) for name, prediction in stage_predictions.items())
    if share[0] < limits.share_min + settings.share_margin_pct:
        message = (f"the stage's delivered share is {share[0]:.1f}% at {share[1]} with the bias driver's tail fixed "
                   f"at k = {k_fixed:.3f}, where Rg has moved; it needs {limits.share_min + settings.share_margin_pct:g}% "
                   f"with the steering allowance; best {share[0]:.1f}%")
        if not keep_going:
            raise SizingError(f"row delivered_current: {message}")
        unmet["delivered_current"] = message
    return {"vg_sink": sink, "servo_amp": servo, "bias_driver": driver, "replica": feed, "vg_load": load,
            "stage_predictions": stage_predictions}


def vg_load(kit, limits, settings, cell, sink, driver):
    """Capacitance and conductance at VG besides Ma1, at tt with VG and the sink at their middle."""
    nfet, pfet = kit.device("nfet_01v8"), kit.device("pfet_01v8")
    tt = nominal(limits)
    vg = 1.05
    parts = {}

    def part(device, table_device, vgs, vds, current=None):
        table = point(table_device, tt, device["l_um"], device["finger_w_um"])
        width = device["finger_w_um"] * device["fingers"]
        if current is not None:
            vgs = table_vgs(table, current / width, vds)
        values = table(vgs, vds)
        return values, width

    # the source, at its current from VDD
    imod = max(limits.imod_ma) * 1e-3
    values, width = part(sink["source"], pfet, None, tt.vdd - vg, sink["source_share"] * imod)
    parts["source"] = ((values["cgd"] + values["cdb"]) * width, values["gds"] * width)

    # the sink's cascode at the source's current, cascoded over the sink
    gate = sink["checks"]["cascode_gate_v"][tt.name]
    current = sink["source_share"] * imod
    table = point(nfet, tt, sink["cascode"]["l_um"], sink["cascode"]["finger_w_um"])
    width = sink["cascode"]["finger_w_um"] * sink["cascode"]["fingers"]
    node = brentq(lambda x: drain_current(table, width, gate - x, vg - x, vsb=x) - current, 0.0, vg - 0.01)
    values = table(gate - node, vg - node)
    under = point(nfet, tt, sink["sink"]["l_um"], sink["sink"]["finger_w_um"])
    sink_w = sink["sink"]["finger_w_um"] * sink["sink"]["fingers"]
    sink_values = under(table_vgs(under, current / sink_w, node), node)
    boost = (values["gm"] + values["gmb"]) * width / (sink_values["gds"] * sink_w)
    parts["cascode"] = ((values["cgd"] + values["cdb"]) * width, values["gds"] * width / (1 + boost))

    # The bias driver's cascode, at the larger of its two states. Its output resistance at VG is tens of
    # kohm at tt, so its conductance is left out.
    parts["bias_driver"] = (max(driver["predicted"][tt.name]["cascode_capacitance_ff"]) * 1e-15, 0.0)

    # the replica's gate, which now sits on VG
    table = point(nfet, tt, cell.ma1_l, cell.ma1_finger_w)
    replica_w = cell.ma1_width / settings.replica_ratio
    values = table(vg - 0.05, 1.2)
    parts["replica_gate"] = ((values["cgs"] + values["cgd"] + values["cgb"]) * replica_w, 0.0)
    parts["wiring"] = (settings.vg_allowance, 0.0)
    return {"parts": parts, "capacitance": sum(value[0] for value in parts.values()),
            "conductance": sum(value[1] for value in parts.values())}
