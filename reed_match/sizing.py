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

    # Ma1's length: the longest that holds rows 1, 2 and 3, because a longer Ma1 moves less between the states
    chosen, last_error = None, None
    for l in sorted(settings.ma1_lengths, reverse=True):
        rg_l = resistor.length_for(160.0, tt.res, tt.temp)
        try:
            for _ in range(2):
                cell = Cell(l, termination.ma1_finger_for(kit, limits, settings, l, rg_l, vb_of), fingers)
                rg_nominal, rg_l, share, stage_rl = termination.choose_rg(kit, limits, settings, cell)
            zout_span = termination.impedance_span(kit, limits, settings, cell, rg_l, vb_of)
        except SizingError as error:
            report(f"Ma1 L = {l} um: {error}")
            last_error = error
            continue
        cell = Cell(l, cell.ma1_finger_w, fingers, rg_l, rg_nominal)
        chosen = (cell, rg_nominal, rg_l, share, stage_rl, zout_span)
        report(f"Ma1 L = {l} um: finger {cell.ma1_finger_w:g} um, Rg {rg_nominal:.0f} ohm, least share {share:.1f}%, "
               f"stage return loss {stage_rl:.2f} dB, |Zout| {zout_span[0]:.1f} to {zout_span[1]:.1f} ohm")
        break
    if chosen is None:
        raise last_error
    cell, rg_nominal, rg_l, share, stage_rl, zout_span = chosen
    c_vg, drains, span, cases = termination.vg_capacitance(kit, limits, settings, cell, rg_l)

    # the switch pair, against OUT low of the chosen cell
    pair, pair_checks = switch_pair.size(kit, limits, settings, Cell(cell.ma1_l, cell.ma1_finger_w, cell.fingers,
                                                                     rg_l, rg_nominal), report=report)

    rg_tt = resistor.value(rg_l, tt.res, tt.temp)
    predictions = {corner.name: termination.predict_cell(kit, corner, cell, replace(settings, ma1_ratio={}), rg_l)
                   for corner in limits.corners}
    result = dict(kit=kit, limits=limits, settings=settings, cell=cell, rg_l=rg_l, rg_ohm=rg_tt,
                  k=equations.k_for(rg_tt, Z0), share=share, stage_rl=stage_rl, zout_span=zout_span, c_vg=c_vg,
                  drains=drains, span=span,
                  cases=cases, bias=bias, bias_points=bias_points, predictions=predictions,
                  switch_pair=pair, switch_checks=pair_checks)

    # the rest of the stage, and its own checks
    result.update(stage.size(kit, limits, settings, cell, result, report=report, keep_going=keep_going))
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
    resistor = kit.resistor("res_high_po_5p73")
    lines = [f"# generated by {command}; do not edit",
             f'kit = "{kit.name}"',
             "",
             "[termination]",
             f"z0_ohm = {Z0:g}",
             f"k = {round(result['k'], 2):g}",
             f"replica_ratio = {settings.replica_ratio}",
             f"ma1_current_ma = {settings.ma1_current * 1e3:g}",
             f"rds_ohm = {settings.rds:g}",
             f"rg_ohm = {round(result['rg_ohm'], 1):g}",
             "",
             "[termination.ma1]", _device(ma1),
             "[termination.ma2]", _device(ma2),
             "[termination.replica]", f"fingers = {settings.replica_fingers}", "",
             "[termination.rg]",
             f'model = "{resistor.model}"',
             f"w_um = {resistor.width:g}",
             f"l_um = {round(result['rg_l'], 2):g}",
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
              ""]
    for name in ("switch", "tail", "reference_switch", "reference_tail", "vihref_switch", "vihref_tail",
                 "vihref_mirror"):
        lines += [f"[switch_pair.{name}]", _device(pair[name])]
    level = pair["level"]
    lines += ["[switch_pair.level]", f'model = "{level["model"]}"', f"w_um = {level['w_um']:g}",
              f"l_um = {level['l_um']:g}", ""]

    # the stage's other cells
    for name in ("replica", "vg_sink", "servo_amp", "bias_driver"):
        lines += _tables(name, result[name])

    # what the tool predicts, for the proof tests and the notes
    lines += ["# Predictions. Per corner, the cell as the termination_cell bench holds it, with Ma2 at rds_ohm",
              "# from the bench's regulator; bias_ figures are the constant-gm bias's own VB and Ma2 Rds.",
              "[predicted]",
              f"vg_capacitance_ff = {result['c_vg'] * 1e15:.1f}",
              f"vg_feed_min_ma = {result['span'][0] * 1e3:.2f}",
              f"vg_feed_max_ma = {result['span'][1] * 1e3:.2f}",
              f"stage_rl_min_db = {result['stage_rl']:.2f}",
              f"share_min_pct = {result['share']:.2f}",
              ""]
    load = result["vg_load"]
    lines += ["[predicted.vg_load]"]
    lines += [f"{part}_ff = {value[0] * 1e15:.1f}" for part, value in load["parts"].items()]
    lines += [f"capacitance_ff = {load['capacitance'] * 1e15:.1f}",
              f"shunt_ohm = {1 / load['conductance']:.0f}", ""]
    if result["unmet"]:
        lines += ["# figures of the whole stage that miss, written with --record-unmet", "[unmet]"]
        lines += [f'{name} = "{message}"' for name, message in result["unmet"].items()] + [""]
    for name, drain in result["drains"].items():
        lines += [f"[predicted.vg_{name}]",
                  f"width_um = {drain['width']:.2f}", f"current_ma = {drain['current'] * 1e3:.3f}",
                  f"capacitance_ff = {drain['cap'] * 1e15:.1f}", ""]
    for name, prediction in result["predictions"].items():
        point = result["bias_points"][name]
        lines += [f"[predicted.{name}]",
                  f"zout_100m_ohm = [{prediction.zout_ohm[0]:.2f}, {prediction.zout_ohm[1]:.2f}]",
                  f"zin_2g5_ohm = [{prediction.zin_2g5_ohm[0]:.2f}, {prediction.zin_2g5_ohm[1]:.2f}]",
                  f"gm_ma1_ms = [{prediction.gm_ms[0]:.2f}, {prediction.gm_ms[1]:.2f}]",
                  f"rl_min_db = {prediction.rl_min_db:.2f}",
                  f"rl_loaded_min_db = {prediction.rl_loaded_min_db:.2f}",
                  f"share_pct = {prediction.share_pct:.2f}",
                  f"ma1_step_pct = {prediction.ma1_step_pct:.2f}",
                  f"hold_ma = {prediction.hold_ma:.3f}",
                  f"out_v = [{prediction.vo_v[0]:.3f}, {prediction.vo_v[1]:.3f}]",
                  f"vg_v = [{prediction.vg_v[0]:.3f}, {prediction.vg_v[1]:.3f}]",
                  f"rg_ohm = {prediction.rg_ohm:.1f}",
                  f"bias_vb_v = {point['vb_v']:.4f}",
                  f"bias_current_ua = {point['current_ua']:.1f}",
                  f"bias_ma2_rds_ohm = {point['rds_ohm']:.3f}",
                  f"switch_out_low_v = {pair['out_low_v']:.3f}",
                  f"switch_tail_v = {result['switch_checks'][name]['tail_v']:.3f}",
                  f"switch_vihref_v = {result['switch_checks'][name]['vihref_v']:.3f}"]
        staged = result["stage_predictions"][name]
        lines += [f"stage_ma1_ma = {settings.ma1_current * settings.ma1_ratio.get(name, 1.0) * 1e3:.2f}",
                  f"stage_zout_100m_ohm = [{staged.zout_ohm[0]:.2f}, {staged.zout_ohm[1]:.2f}]",
                  f"stage_rl_min_db = {staged.rl_min_db:.2f}",
                  f"stage_share_pct = {staged.share_pct:.2f}",
                  f"stage_out_v = [{staged.vo_v[0]:.3f}, {staged.vo_v[1]:.3f}]",
                  f"stage_vg_v = [{staged.vg_v[0]:.3f}, {staged.vg_v[1]:.3f}]"]
        for cell, values in (("servo", result["servo_amp"]["predicted"]), ("driver", result["bias_driver"]["predicted"])):
            lines += [f"{cell}_{key} = {_value(value)}" for key, value in values.get(name, {}).items()
                      if isinstance(value, (int, float))]
        lines.append("")
    return "\n".join(lines)
