"""The whole sizing: the cells in order, the stage's own checks, and the design file."""

from dataclasses import replace

import numpy as np

from . import constant_gm, equations, kits, stage, switch_pair, termination
from .corners import Z0, Settings, SizingError, nominal, read_limits, stage_settings
from .termination import Cell


def size(kit_name, limits_path, settings=None, report=print, keep_going=False):
    settings = settings or Settings()
    kit = kits.load(kit_name)
    limits = read_limits(limits_path)
    resistor = kit.resistor("res_high_po_5p73")
    tt = nominal(limits)
    fingers = settings.replica_ratio * settings.replica_fingers

    # the constant-gm bias first, because Ma2's Rds at each corner enters row 1
    bias = constant_gm.size_bias(kit, limits, settings, fingers)
    bias_points = constant_gm.check_bias(kit, limits, settings, bias, fingers)
    vb_of = {name: values["vb_v"] for name, values in bias_points.items()}
    settings = stage_settings(settings, bias_points)
    least = min(settings.ma1_ratio.values())
    report(f"constant-gm bias: {least * 100:.1f} to 100% of its largest current over the corners, and Ma1's "
           f"stage current with it")

    # Cc and Rbias for the coupling corner, then Ma1's length: the longest that holds rows 1, 2 and 3,
    # because a longer Ma1 moves less between the states
    cc_side, cc_units, rbias_l = termination.coupling(kit, limits, settings)
    chosen, last_error = None, None
    for l in sorted(settings.ma1_lengths, reverse=True):
        rg_l = resistor.length_for(150.0, tt.res, tt.temp)
        cell = Cell(l, 3.2, fingers, rg_l, 150.0, cc_side, cc_units, rbias_l)
        try:
            for _ in range(2):
                cell = replace(cell, ma1_finger_w=termination.ma1_finger_for(kit, limits, settings, cell, vb_of))
                cell, share, stage_rl = termination.choose_rg(kit, limits, settings, cell)
            zout_span = termination.impedance_span(kit, limits, settings, cell, cell.rg_l, vb_of)
        except SizingError as error:
            report(f"Ma1 L = {l} um: {error}")
            last_error = error
            continue
        chosen = (cell, share, stage_rl, zout_span)
        report(f"Ma1 L = {l} um: finger {cell.ma1_finger_w:g} um, Rg {cell.rg:.0f} ohm, k {cell.kfac:.3f} times "
               f"1 + Rg/Z0, least share {share:.1f}%, return loss {stage_rl:.2f} dB with "
               f"{settings.out_cap * 1e12:g} pF at OUT, |Zout| {zout_span[0]:.1f} to {zout_span[1]:.1f} ohm")
        break
    if chosen is None:
        raise last_error
    cell, share, stage_rl, zout_span = chosen

    # the switch pair, against OUT low of the chosen cell
    pair, pair_checks = switch_pair.size(kit, limits, settings, cell, report=report)
    out_low = termination.out_low(kit, limits, settings, cell, min(settings.laser_supplies),
                                  max(limits.imod_ma) * 1e-3 * settings.imod_high)
    report(f"OUT low with the gate AC-coupled: {out_low[0]:.3f} V at {out_low[1]}, resistors {out_low[2]}, "
           f"{max(limits.imod_ma) * settings.imod_high:.1f} mA and {min(settings.laser_supplies)} V")

    rg_tt = resistor.value(cell.rg_l, tt.res, tt.temp)
    k = cell.kfac * equations.k_for(rg_tt, Z0)
    result = dict(kit=kit, limits=limits, settings=settings, cell=cell, rg_l=cell.rg_l, rg_ohm=rg_tt, k=k,
                  share=share, stage_rl=stage_rl, zout_span=zout_span, out_low=out_low, bias=bias,
                  bias_points=bias_points, switch_pair=pair, switch_checks=pair_checks)
    report(f"k = {k:.3f} against 1 + Rg/Z0 = {equations.k_for(rg_tt, Z0):.3f} at tt")

    # the rest of the stage, and its own checks
    result.update(stage.size(kit, limits, settings, cell, result, report=report, keep_going=keep_going))

    # what the termination_cell bench should read, bare and with the stage's load at OUT and VC
    bench = replace(settings, ma1_ratio={})
    result["predictions"] = {corner.name: termination.predict_cell(kit, corner, cell, bench, cell.rg_l,
                                                                   loaded=result["loaded"])
                             for corner in limits.corners}
    for name, message in result["unmet"].items():
        report(f"unmet, {name}: {message}")
    return result


# design.toml

def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (int, np.integer)) and not isinstance(value, bool):
        return f"{int(value)}"
    return f"{float(value):.6g}"

def _tables(name, values):
    """A cell's table: its figures, then a sub-table for each device, resistor and capacitor. Checks and
    predictions stay out of it."""
    lines = [f"[{name}]"]
    lines += [f"{key} = {_value(value)}" for key, value in values.items()
              if not isinstance(value, (dict, list, tuple))]
    lines.append("")
    for key, value in values.items():
        if isinstance(value, dict) and key not in ("checks", "predicted", "vg_load"):
            lines += [f"[{name}.{key}]"] + [f"{field} = {_value(item)}" for field, item in value.items()] + [""]
    return lines

def _device(table):
    return (f'model = "{table["model"]}"\nl_um = {table["l_um"]:g}\n'
            f'finger_w_um = {table["finger_w_um"]:g}\nfingers = {table["fingers"]}\n')

def design_toml(result, command):
    """The design file, with the sizes first and the tool's predictions after them."""
    kit, settings, cell = result["kit"], result["settings"], result["cell"]
    bias = result["bias"]
    n_model = kit.device("nfet_01v8").model
    ma1 = {"model": n_model, "l_um": cell.ma1_l, "finger_w_um": cell.ma1_finger_w, "fingers": cell.fingers}
    ma2 = {"model": n_model, "l_um": kit.lmin, "finger_w_um": settings.ma2_finger_w, "fingers": cell.fingers}
    rg, rbias = kit.resistor(termination.RG), kit.resistor(termination.RBIAS)
    loaded_out, loaded_vc = result["loaded"]
    lines = [f"# generated by {command}; do not edit",
             f'kit = "{kit.name}"',
             "",
             "[termination]",
             f"z0_ohm = {Z0:g}",
             f"k = {round(result['k'], 3):g}",
             f"replica_ratio = {settings.replica_ratio}",
             f"ma1_current_ma = {settings.ma1_current * 1e3:g}",
             f"rds_ohm = {settings.rds:g}",
             f"rg_ohm = {round(result['rg_ohm'], 1):g}",
             f"loaded_out_pf = {loaded_out * 1e12:.3f}",
             f"loaded_vc_ff = {loaded_vc * 1e15:.1f}",
             "",
             "[termination.ma1]", _device(ma1),
             "[termination.ma2]", _device(ma2),
             "[termination.replica]", f"fingers = {settings.replica_fingers}", "",
             "[termination.rg]",
             f'model = "{rg.model}"',
             f"w_um = {rg.width:g}",
             f"l_um = {round(cell.rg_l, 2):g}",
             "",
             "[termination.cc]",
             f'model = "{termination.MIM_MODEL}"',
             f"w_um = {cell.cc_side:g}",
             f"l_um = {cell.cc_side:g}",
             f"multiplier = {cell.cc_units}",
             "",
             "[termination.rbias]",
             f'model = "{rbias.model}"',
             f"w_um = {rbias.width:g}",
             f"l_um = {cell.rbias_l:g}",
             "",
             "[constant_gm]",
             f"a = {bias['a']:g}",
             f"rref_ohm = {bias['rref_ohm']:g}",
             f"current_ua = {bias['current_ua']:g}",
             ""]
    for name in ("ms1", "ms2", "mp1", "mp2", "msu1", "msu2", "msu3"):
        lines += [f"[constant_gm.{name}]", _device(bias[name])]

    pair = result["switch_pair"]
    lines += ["[switch_pair]",
              f"imset_ratio = {pair['imset_ratio']}",
              f"vihref_ratio = {pair['vihref_ratio']}",
              f"tail_target_v = {pair['tail_target_v']:g}",
              f"ramp_ohm = {pair['ramp_ohm']:.1f}",
              f"ramp_pf = {pair['ramp_pf']:.3f}",
              f"ramp_us = {pair['ramp_us']:.3f}",
              ""]
    for name in ("switch", "tail", "reference_switch", "reference_tail", "vihref_switch", "vihref_tail",
                 "vihref_mirror"):
        lines += [f"[switch_pair.{name}]", _device(pair[name])]
    for name in ("level", "pullup", "ramp"):
        part = pair[name]
        lines += [f"[switch_pair.{name}]", f'model = "{part["model"]}"', f"w_um = {part['w_um']:g}",
                  f"l_um = {part['l_um']:g}", ""]

    # the stage's other cells, and the MIM capacitor at OUT
    for name in ("replica", "servo_amp", "bias_driver"):
        lines += _tables(name, result[name])
    load = result["load"]
    lines += ["[output_stage]", f"out_mim_pf = {load['out_mim'] * 1e12:.2f}", ""]
    if result["out_cap"]:
        lines += ["[output_stage.cout]"] + [f"{key} = {_value(value)}" for key, value in result["out_cap"].items()]
        lines.append("")

    # what the tool predicts, for the proof tests and the notes
    lines += ["# Predictions. Per corner, the cell as the termination_cell bench holds it, with Ma2 at rds_ohm",
              "# from the bench's regulator; bias_ figures are the constant-gm bias's own VB and Ma2 Rds;",
              "# stage_ figures are the whole stage's, with its own Ma1 current and load.",
              "[predicted]",
              f"kfac = {cell.kfac:g}",
              f"out_low_v = {result['out_low'][0]:.3f}",
              f"stage_rl_min_db = {result['stage_rl']:.2f}",
              f"share_min_pct = {result['share']:.2f}",
              f"switch_drain_off_pf = {load['switch_drain'][0] * 1e12:.3f}",
              f"switch_drain_on_pf = {load['switch_drain'][1] * 1e12:.3f}",
              f"vc_capacitance_ff = {load['c_vc'] * 1e15:.1f}",
              f"k_fixed = {result['k_fixed']:.3f}",
              ""]
    if result["unmet"]:
        lines += ["# figures of the whole stage that miss, written with --record-unmet", "[unmet]"]
        lines += [f'{name} = "{message}"' for name, message in result["unmet"].items()] + [""]
    for name, prediction in result["predictions"].items():
        point = result["bias_points"][name]
        lines += [f"[predicted.{name}]",
                  f"zout_100m_ohm = [{prediction.zout_ohm[0]:.2f}, {prediction.zout_ohm[1]:.2f}]",
                  f"zin_100m_ohm = [{prediction.zin_100m_ohm[0]:.2f}, {prediction.zin_100m_ohm[1]:.2f}]",
                  f"zin_2g5_ohm = [{prediction.zin_2g5_ohm[0]:.2f}, {prediction.zin_2g5_ohm[1]:.2f}]",
                  f"gm_ma1_ms = [{prediction.gm_ms[0]:.2f}, {prediction.gm_ms[1]:.2f}]",
                  f"rl_min_db = {prediction.rl_min_db:.2f}",
                  f"rl_loaded_min_db = {prediction.rl_loaded_min_db:.2f}",
                  f"share_pct = {prediction.share_pct:.2f}",
                  f"ma1_ac_pct = {prediction.ma1_ac_pct:.2f}",
                  f"ma1_step_pct = {prediction.ma1_step_pct:.2f}",
                  f"vgb_v = {prediction.vgb_v:.4f}",
                  f"out_v = [{prediction.vo_v[0]:.3f}, {prediction.vo_v[1]:.3f}]",
                  f"vc_v = [{prediction.vc_v[0]:.3f}, {prediction.vc_v[1]:.3f}]",
                  f"zout_1m_ohm = {prediction.zout_1m_ohm:.2f}",
                  f"zout_30_hz = {prediction.zout_30_hz:.4g}",
                  f"coupling_hz = {prediction.coupling_hz:.4g}",
                  f"rg_ohm = {prediction.rg_ohm:.1f}",
                  f"k = {prediction.k:.3f}",
                  f"bias_vb_v = {point['vb_v']:.4f}",
                  f"bias_current_ua = {point['current_ua']:.1f}",
                  f"bias_ma2_rds_ohm = {point['rds_ohm']:.3f}",
                  f"switch_out_low_v = {pair['out_low_v']:.3f}",
                  f"switch_tail_v = {result['switch_checks'][name]['tail_v']:.3f}",
                  f"switch_vihref_v = {result['switch_checks'][name]['vihref_v']:.3f}",
                  f"switch_least_tail_v = {result['switch_checks'][name]['least_tail_v']:.3f}",
                  f"switch_least_tref_v = {result['switch_checks'][name]['least_tref_v']:.3f}"]
        staged = result["stage_predictions"][name]
        lines += [f"stage_ma1_ma = {settings.ma1_current * settings.ma1_ratio.get(name, 1.0) * 1e3:.2f}",
                  f"stage_zout_100m_ohm = [{staged.zout_ohm[0]:.2f}, {staged.zout_ohm[1]:.2f}]",
                  f"stage_rl_min_db = {staged.rl_min_db:.2f}",
                  f"stage_share_pct = {staged.share_pct:.2f}",
                  f"stage_out_v = [{staged.vo_v[0]:.3f}, {staged.vo_v[1]:.3f}]",
                  f"stage_vc_v = [{staged.vc_v[0]:.3f}, {staged.vc_v[1]:.3f}]",
                  f"stage_vgb_v = {staged.vgb_v:.4f}"]
        for cell_name, values in (("servo", result["servo_amp"]["predicted"]),
                                  ("driver", result["bias_driver"]["predicted"])):
            lines += [f"{cell_name}_{key} = {_value(value)}" for key, value in values.get(name, {}).items()
                      if isinstance(value, (int, float))]
        lines.append("")
    return "\n".join(lines)
