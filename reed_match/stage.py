"""The rest of the output stage around the termination and the switch pair: the bias driver at VC, the
servo amplifier on VGB and the replica's reference, the capacitance at OUT and VC, and the checks that
only the whole stage has."""

from . import bias_driver, equations, replica, servo_amp, switch_pair, termination
from .corners import LASER_SUPPLY, Z0, SizingError, at_corner, crossings, nominal, point


def switch_drain(kit, limits, pair, vihref, tail, out_levels):
    """Switch A's drain capacitance at tt, off (OUT high) and on (OUT low), from the kit table, with its
    gate at VIHREF less the swing when off and at VIHREF when on, over the tail node."""
    tt = nominal(limits)
    switch = pair["switch"]
    table = point(kit.device("nfet_01v8"), tt, switch["l_um"], switch["finger_w_um"])
    width = switch["finger_w_um"] * switch["fingers"]
    values = []
    for gate, out in ((vihref - 0.6, out_levels[0]), (vihref, out_levels[1])):
        figures = table(max(gate - tail, 0.0), max(out - tail, 0.02))
        values.append((figures["cdb"] + figures["cgd"]) * width)
    return values


def size(kit, limits, settings, cell, result, report=print, keep_going=False):
    """Sizes of the stage's other cells from the tool's termination, bias and switch pair, the MIM
    capacitor at OUT, and the stage's own prediction. A figure of the whole stage that misses what the
    termination was sized with stops the tool, or with keep_going is recorded in result["unmet"]."""
    bias, bias_points, pair = result["bias"], result["bias_points"], result["switch_pair"]
    tt = nominal(limits)
    k = result["k"]
    unmet = result.setdefault("unmet", {})

    vihref = {name: values["vihref_v"] for name, values in result["switch_checks"].items()}
    # The bias driver's tail is a fixed copy of Imod, so k stays put while Rg moves, and VC in the off
    # state sits Rg Imod/k under OUT's high level. A tail sized for Rg at its highest keeps VC from
    # falling under OUT's low level there, where the pair would leave saturation and load VC; where
    # Rg is low the driver is then weak and the delivered share falls (DR7).
    imod_high = max(limits.imod_ma) * 1e-3 * settings.imod_high
    driver_settings = bias_driver.Settings(reference_fingers=pair["reference_tail"]["fingers"])
    rg_most = max(kit.resistor(termination.RG).value(cell.rg_l, res, corner.temp)
                  for corner in crossings(kit, limits) for res in ("low", "high"))
    k_driver = cell.kfac * equations.k_for(rg_most, Z0)
    k_fixed = pair["tail"]["fingers"] / round(pair["imset_ratio"] * driver_settings.reference_fingers / k_driver)
    vc_levels = {imod: termination.vc_low(kit, limits, settings, cell, min(settings.laser_supplies), imod, k_fixed)
                 for imod in (min(limits.imod_ma) * 1e-3, max(limits.imod_ma) * 1e-3, imod_high)}
    vc_low = vc_levels[imod_high]
    driver = bias_driver.size(kit, limits, k_driver, vihref, vc_levels, pair["switch"], imod_high,
                              pair["imset_ratio"], driver_settings)
    margin = min((driver["predicted"][name]["pair_margin_v"], name) for name in bias_driver.LOCKED)
    least = min(vc_low.items(), key=lambda item: item[1])
    report(f"bias_driver: VC at {least[1]:.3f} V at its lowest ({least[0]}), where the pair keeps "
           f"{driver['predicted']['pair_margin_min_v'] * 1e3:.0f} mV over its edge; at the locked corners "
           f"{margin[0] * 1e3:.0f} mV at {margin[1]}")
    if driver["predicted"]["pair_margin_min_v"] < 0:
        message = (f"the bias driver's pair leaves saturation with VC at {least[1]:.3f} V ({least[0]}, fixed k = "
                   f"{k_fixed:.3f}); best margin {driver['predicted']['pair_margin_min_v'] * 1e3:.0f} mV")
        if not keep_going:
            raise SizingError(f"stage: {message}")
        unmet["bias_driver_headroom"] = message

    # the IMSET ramp, with the bias driver's tail on the filtered gate beside the pair's
    filtered = switch_pair.ramp(kit, limits, pair, [driver["tail"]])
    pair.update(filtered)
    report(f"switch_pair: IMSET ramp through {filtered['ramp_ohm'] * 1e-3:.0f} kohm into {filtered['ramp_pf']:.1f} pF "
           f"of gate, {filtered['ramp_us']:.1f} us from 10 to 90%")

    # OUT's mean over both data states, lowest at the low laser supply and the most Imod, highest at
    # the high supply and the least Imod: the range that REPD and the servo's inputs must follow
    means = []
    extremes = ((min(settings.laser_supplies), imod_high), (max(settings.laser_supplies), min(limits.imod_ma) * 1e-3))
    for supply, imod in extremes:
        means += [sum(held.vo) / 2 for _, _, held in termination.held_everywhere(kit, limits, settings, cell, supply,
                                                                                  imod, k_fixed)]
    feed = replica.size(kit, limits, settings, cell, bias, bias_points, (min(means), max(means)), report=report)

    # the servo on PB, over the inputs' range
    mirror = dict(bias["mp2"], current_ua=bias["current_ua"])
    # The replica and the divider add their gain to the loop, so the amplifier alone crosses unity that
    # much lower than the loop should. The tool's path gain leaves out the thick mirror's output
    # conductance and reads high, so the loop lands under its target.
    gain = replica.path_gain(kit, tt, cell, settings, feed)
    unity = settings.loop_unity_mhz / gain
    servo = servo_amp.size(kit, limits, mirror, servo_amp.Settings(
        common_modes=tuple(feed["common_mode_v"]), unity_mhz=unity, unity_range_mhz=(unity / 2, unity * 2)))
    report(f"servo: {servo['predicted'][tt.name]['ugf_mhz']:.2f} MHz alone at tt; the replica and the divider add a "
           f"gain of {gain:.1f} in the loop, so the loop crosses unity near "
           f"{servo['predicted'][tt.name]['ugf_mhz'] * gain:.2f} MHz")
    servo["loop_gain_replica"] = round(gain, 2)

    # what the stage puts at VC beside Rg and Cc, at tt: the bias driver's output, Cc's bottom plate
    # and the wiring, against VC's budget
    plate_vc, plate_vg = termination.plates(settings, cell, tt.res)
    driver_vc = max(driver["predicted"][tt.name]["output_capacitance_ff"]) * 1e-15
    c_vc = plate_vc + driver_vc
    report(f"stage: {c_vc * 1e15:.0f} fF at VC ({driver_vc * 1e15:.0f} fF of it the bias driver's output), "
           f"against a budget of {settings.vc_budget * 1e15:.0f} fF")
    if c_vc > settings.vc_budget:
        message = (f"the stage puts {c_vc * 1e15:.0f} fF at VC, over the budget of {settings.vc_budget * 1e15:.0f} fF; "
                   f"the bias driver's output is {driver_vc * 1e15:.0f} fF of it; best {c_vc * 1e15:.0f} fF")
        if not keep_going:
            raise SizingError(f"stage: {message}")
        unmet["vc_capacitance"] = message

    # the MIM capacitor at OUT, beside switch A's drain where the return loss wants more
    tt_table = point(kit.device("nfet_01v8"), tt, cell.ma1_l, cell.ma1_finger_w)
    tt_ma2 = termination.ma2_figures(kit, tt, settings, cell.fingers)
    tt_held = termination.held_states(tt_table, tt, cell, settings, kit.resistor(termination.RG).value(
        cell.rg_l, tt.res, tt.temp), tt_ma2["rds"], max(limits.imod_ma) * 1e-3, LASER_SUPPLY, k)
    drains = switch_drain(kit, limits, pair, vihref[tt.name], result["switch_checks"][tt.name]["tail_v"], tt_held.vo)
    try:
        mim, out_rl = termination.out_capacitance(kit, limits, settings, cell, min(drains), c_vc)
    except SizingError as error:
        if not keep_going:
            raise
        unmet["return_loss"] = str(error).removeprefix("row return_loss: ")
        mim, out_rl = settings.out_cap_max - min(drains), None
    report(f"stage: switch A's drain {drains[0] * 1e12:.2f} pF off and {drains[1] * 1e12:.2f} pF on at tt, and "
           f"{mim * 1e12:.1f} pF of MIM at OUT beside it" + (f", {out_rl:.2f} dB" if out_rl is not None else ""))
    capacitor = termination.out_mim(settings, mim)

    # The stage's own prediction at the locked corners, with its Ma1 current, the load at OUT and VC,
    # the bias driver's output conductance at VC's lowest and OUT's divider.
    # OUT's divider: its top units in series with the filter, to ground
    top_ohm = feed["divider_kohm"] * 1e3 * feed["divider_top"] / (feed["divider_top"] + feed["divider_bottom"])
    stage_predictions = {}
    for corner in limits.corners:
        shunt = {"r_shunt": top_ohm, "c_shunt": feed["filter_pf"] * 1e-12,
                 "g_vc": driver["predicted"][corner.name]["output_conductance_us"] * 1e-6}
        prediction = termination.predict_cell(kit, corner, cell, at_corner(settings, corner), cell.rg_l,
                                              vb=bias_points[corner.name]["vb_v"], c_out=min(drains) + mim,
                                              c_vc=c_vc, c_vg=plate_vg, stage=shunt, fixed_k=k_fixed)
        stage_predictions[corner.name] = prediction
    zout = [(value + settings.extraction_zout_ohm, name) for name, prediction in stage_predictions.items()
            for value in prediction.zout_ohm]
    centre = (limits.zout_min + limits.zout_max) / 2
    worst = max(zout) if max(zout)[0] - centre > centre - min(zout)[0] else min(zout)
    if not limits.zout_min <= worst[0] <= limits.zout_max:
        message = (f"|Zout| of the stage reaches {worst[0]:.1f} ohm at {worst[1]}, the extraction allowance "
                   f"included; best {worst[0]:.1f} ohm")
        if not keep_going:
            raise SizingError(f"row termination_impedance: {message}")
        unmet["termination_impedance"] = message
    rl = min((prediction.rl_min_db - settings.extraction_rl_db, name) for name, prediction in stage_predictions.items())
    if rl[0] < limits.return_loss_min:
        message = (f"the stage's least return loss is {rl[0]:.2f} dB at {rl[1]} with {c_vc * 1e15:.0f} fF at VC, "
                   f"the extraction allowance included; best {rl[0]:.2f} dB")
        if not keep_going:
            raise SizingError(f"row return_loss: {message}")
        unmet["return_loss"] = message
    share = min((prediction.share_pct, name) for name, prediction in stage_predictions.items())
    if share[0] < limits.share_min + settings.share_margin_pct:
        message = (f"the stage's AC share is {share[0]:.1f}% at {share[1]} with the bias driver's tail fixed "
                   f"at k = {k_fixed:.3f}, where Rg has moved; it needs {limits.share_min + settings.share_margin_pct:g}% "
                   f"with the steering allowance; best {share[0]:.1f}%")
        if not keep_going:
            raise SizingError(f"row delivered_current: {message}")
        unmet["delivered_current"] = message
    return {"servo_amp": servo, "bias_driver": driver, "replica": feed, "out_cap": capacitor,
            "load": {"switch_drain": drains, "out_mim": mim, "c_vc": c_vc, "driver_vc": driver_vc},
            "stage_predictions": stage_predictions, "k_fixed": k_fixed,
            "loaded": (min(drains) + mim, driver_vc)}
