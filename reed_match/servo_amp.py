"""Sizing of the servo amplifier: a class-A two-stage Miller OTA with a PMOS input pair."""

import math
import numbers
from dataclasses import dataclass
from fractions import Fraction

import numpy as np
from scipy.optimize import brentq

from .kits import KitError
from .corners import SizingError, device, nominal, point, width

CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
# The kit's MIM model is ca (W + dw)(L + dw), with ca and dw from parameters_cap_{nom,high,low}.spice.
# The limits file moves the capacitors with the resistors, so a corner's res names its cap corner too.
MIM = {"nom": (2.0e-15, 0.15), "high": (2.23e-15, 0.245), "low": (1.78e-15, 0.055)}
MIRROR_FIELDS = ("model", "l_um", "finger_w_um", "fingers", "current_ua")
LIMIT_FIELDS = ("gain_min_db", "phase_min_deg", "iq_max_ua", "saturation_gain", "capacitor_max_pf")


@dataclass
class Settings:
    tail_fingers: int = 1
    load_fingers: int = 2
    # The pair and its mirror are 50 um² a device, sized when the servo read the 42 mV across the
    # replica's Ma2. It now reads REPD through the dividers, where a mV of offset moves Ma1 by about
    # 0.15%. The larger pair sits nearer weak inversion, so its gm and the Miller capacitor both nearly
    # doubled against the 2 um² pair's, and capacitor_max_pf went from 5 to 8 pF with them.
    input_l: float = 1.0
    input_finger_w: float = 5.0
    input_fingers: int = 10
    mirror_l: float = 1.0
    mirror_finger_w: float = 5.0
    mirror_fingers: int = 10
    load_pf: float = 0.1
    # the inputs' range; the stage passes the divided range of OUT's mean
    common_modes: tuple = (0.03, 0.15)
    swing: float = 0.2
    # saturated means a gm/gds of 5 or more, as in the other cells
    saturation_gain: float = 5.0
    unity_mhz: float = 1.0
    unity_range_mhz: tuple = (0.5, 2.0)
    gain_min_db: float = 60.0
    phase_min_deg: float = 60.0
    iq_max_ua: float = 20.0
    capacitor_max_pf: float = 8.0


def finite(value):
    """A real number that is neither NaN nor infinite; a bool or a text is no number here."""
    if not isinstance(value, numbers.Real) or isinstance(value, bool):
        return False
    try:
        return math.isfinite(value)
    except OverflowError:
        return False


def check_settings(settings):
    """Stop on a setting that would leave a check unable to judge, before any sizing is done."""
    # limits of the corner checks
    for name in LIMIT_FIELDS:
        value = getattr(settings, name)
        if not finite(value):
            raise SizingError(f"servo_amp: {name} must be a finite number, not {value!r}")
    span = settings.unity_range_mhz
    if not isinstance(span, (tuple, list)) or len(span) != 2 or not all(finite(end) for end in span):
        raise SizingError(f"servo_amp: unity_range_mhz must be two finite numbers, low then high, not {span!r}")

    # targets of the Miller capacitor
    if not finite(settings.unity_mhz) or not settings.unity_mhz > 0:
        raise SizingError(f"servo_amp: unity_mhz must be a finite number above zero, not {settings.unity_mhz!r}")
    if not finite(settings.load_pf) or settings.load_pf < 0:
        raise SizingError(f"servo_amp: load_pf must be a finite number, zero or more, not {settings.load_pf!r}")

    # levels the figures are read at
    levels = settings.common_modes
    if not isinstance(levels, (tuple, list)) or not levels or not all(finite(level) for level in levels):
        raise SizingError(f"servo_amp: common_modes must be one or more finite numbers, not {levels!r}")
    if not finite(settings.swing):
        raise SizingError(f"servo_amp: swing must be a finite number, not {settings.swing!r}")


def check_mirror(kit, bias_mirror):
    if not isinstance(bias_mirror, dict):
        raise SizingError(f"servo_amp: the bias mirror must be a table of {', '.join(MIRROR_FIELDS)}, "
                          f"not {type(bias_mirror).__name__}")
    for name in MIRROR_FIELDS:
        if name not in bias_mirror:
            raise SizingError(f"servo_amp: the bias mirror has no {name}")
        value = bias_mirror[name]
        if name == "model":
            continue
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or not value > 0:
            raise SizingError(f"servo_amp: the bias mirror's {name} must be a number above zero, not {value!r}")
        if not finite(value):
            raise SizingError(f"servo_amp: the bias mirror's {name} must be finite, not {value!r}")
    if bias_mirror["model"] != kit.device("pfet_01v8").model:
        raise SizingError(f"servo_amp: the bias mirror is {bias_mirror['model']!r}, but PB must come from a "
                          f"{kit.device('pfet_01v8').model}")
    if bias_mirror["fingers"] != int(bias_mirror["fingers"]):
        raise SizingError(f"servo_amp: the bias mirror's fingers must be whole, not {bias_mirror['fingers']!r}")
    try:
        kit.device("pfet_01v8").point("tt", 27.0, bias_mirror["l_um"], bias_mirror["finger_w_um"])
    except KitError as error:
        raise SizingError(f"servo_amp: the bias mirror's geometry is outside the kit table ({error})") from None


def driver_fingers(settings):
    """The driver's whole fingers, or a stop. The ratio is taken in fractions, since in floats
    2 * 7 / 3 * 27 comes to 126.00000000000001."""
    counts = (settings.tail_fingers, settings.load_fingers, settings.mirror_fingers)
    if all(finite(count) and count > 0 for count in counts):
        tail, load, mirror = (Fraction(count) for count in counts)
        driver = 2 * load * mirror / tail
        if driver.denominator == 1:
            return int(driver)
    raise SizingError(f"servo_amp: {settings.load_fingers} load fingers on a tail of {settings.tail_fingers} "
                      f"give no whole driver for {settings.mirror_fingers} mirror fingers")




def table_of(kit, corner, part):
    name = "pfet_01v8" if "pfet" in part["model"] else "nfet_01v8"
    return point(kit.device(name), corner, part["l_um"], part["finger_w_um"])


def gate_for(table, current, vds, diode=False):
    """|vgs| at which a table point carries `current` per um, at vds or, for a diode, at vds = vgs."""
    def excess(vgs):
        return table(vgs, vgs if diode else vds)["id"] - current
    # negated tests, so that a NaN current or table stops here and not in brentq
    if not excess(1.8) >= 0:
        raise SizingError(f"servo_amp: no gate under 1.8 V carries {current * 1e6:.3g} uA/um")
    if not excess(0.05) <= 0:
        raise SizingError(f"servo_amp: even a gate of 0.05 V carries more than {current * 1e6:.3g} uA/um")
    return brentq(excess, 0.05, 1.8, xtol=1e-6)


def mim_farad(capacitor, cap):
    density, grow = MIM[cap]
    return density * (capacitor["w_um"] + grow) * (capacitor["l_um"] + grow)


def operating_point(kit, corner, servo, bias_mirror, common_mode, out_v):
    """Currents, node voltages and small-signal figures with INN servoed so that OUT sits at out_v."""
    vdd = corner.vdd
    tail_table, load_table = table_of(kit, corner, servo["tail"]), table_of(kit, corner, servo["load"])
    source = table_of(kit, corner, servo["input"])
    mirror = table_of(kit, corner, servo["mirror"])
    driver = table_of(kit, corner, servo["driver"])
    reference = bias_mirror["current_ua"] * 1e-6 / width(bias_mirror)
    vsg = gate_for(table_of(kit, corner, bias_mirror), reference, 0.0, diode=True)

    # tail node, where the pair's gate drive meets the tail current
    tail_v = min(common_mode + 1.0, vdd - 0.1)
    for _ in range(50):
        half = tail_table(vsg, max(vdd - tail_v, 0.02))["id"] * width(servo["tail"]) / 2
        diode_v = gate_for(mirror, half / width(servo["mirror"]), 0.0, diode=True)
        drive = gate_for(source, half / width(servo["input"]), max(tail_v - diode_v, 0.02))
        step = common_mode + drive - tail_v
        tail_v += step
        if abs(step) < 1e-6:
            break
    else:
        raise SizingError(f"servo_amp at {corner.name}: the tail node does not settle with the inputs at "
                          f"{common_mode} V, last at {tail_v:.3f} V")

    # second stage, its current set by the load
    load_current = load_table(vsg, vdd - out_v)["id"] * width(servo["load"])
    first_v = gate_for(driver, load_current / width(servo["driver"]), out_v)

    pair = source(gate_for(source, half / width(servo["input"]), tail_v - first_v), tail_v - first_v)
    diode = mirror(diode_v, diode_v)
    copy = mirror(diode_v, first_v)
    drive = driver(first_v, out_v)
    load = load_table(vsg, vdd - out_v)
    tail = tail_table(vsg, vdd - tail_v)
    w_in, w_mirror, w_driver, w_load = (width(servo[name]) for name in ("input", "mirror", "driver", "load"))
    return {
        "vsg": vsg, "tail_v": tail_v, "diode_v": diode_v, "first_v": first_v,
        "iq": 2 * half + load_current, "tail_gain": tail["gm"] / tail["gds"],
        "pair_gain": pair["gm"] / pair["gds"],
        "pair_gm": pair["gm"] * w_in, "first_g": pair["gds"] * w_in + copy["gds"] * w_mirror,
        "diode_gm": diode["gm"] * w_mirror,
        "diode_c": (2 * (diode["cgs"] + diode["cgb"]) + diode["cdb"] + diode["cgd"]) * w_mirror
        + (pair["cdb"] + pair["cgd"]) * w_in,
        "first_c": (drive["cgs"] + drive["cgb"]) * w_driver + (copy["cdb"] + copy["cgd"]) * w_mirror
        + (pair["cdb"] + pair["cgd"]) * w_in,
        "driver_cgd": drive["cgd"] * w_driver,
        "driver_gm": drive["gm"] * w_driver,
        "out_g": drive["gds"] * w_driver + load["gds"] * w_load,
        "out_c": drive["cdb"] * w_driver + (load["cdb"] + load["cgd"]) * w_load,
    }


def response(op, miller, load, frequency):
    """Open-loop gain OUT / (INP - INN) of the two-stage model, with the mirror's pole-zero doublet."""
    s = 2j * np.pi * np.asarray(frequency)
    feedback = miller + op["driver_cgd"]
    pole = op["diode_gm"] / op["diode_c"]
    current = -op["pair_gm"] * (1 + s / (2 * pole)) / (1 + s / pole)
    a11, a12 = op["first_g"] + s * (op["first_c"] + feedback), -s * feedback
    a21, a22 = op["driver_gm"] - s * feedback, op["out_g"] + s * (op["out_c"] + load + feedback)
    return -a21 * current / (a11 * a22 - a12 * a21)


def figures(op, miller, load):
    """DC gain, unity-gain frequency and phase margin of the model."""
    frequencies = np.logspace(0, 10, 801)
    gains = response(op, miller, load, frequencies)
    phases = np.degrees(np.unwrap(np.angle(gains)))
    magnitudes = np.log(abs(gains))
    below = np.flatnonzero(magnitudes < 0)
    if not below.size or below[0] == 0:
        raise SizingError("servo_amp: the gain never crosses unity between 1 Hz and 10 GHz")
    i = below[0]
    t = magnitudes[i - 1] / (magnitudes[i - 1] - magnitudes[i])
    unity = math.exp(math.log(frequencies[i - 1]) * (1 - t) + math.log(frequencies[i]) * t)
    phase = phases[i - 1] * (1 - t) + phases[i] * t
    return 20 * math.log10(abs(response(op, miller, load, 0.01))), unity, 180 + phase


def predict(kit, corner, servo, bias_mirror, settings):
    """The figures at one corner with OUT at mid-supply. The gain and the pair's gm/gds are the least over
    the input levels, the tail is read at the top level and the rest at the bottom one."""
    miller = mim_farad(servo["miller"], corner.res)
    load = settings.load_pf * 1e-12
    out_v = corner.vdd / 2
    ops = {level: operating_point(kit, corner, servo, bias_mirror, level, out_v) for level in settings.common_modes}
    results = {level: figures(op, miller, load) for level, op in ops.items()}
    bottom, top = min(ops), max(ops)
    gain = min(result[0] for result in results.values())
    _, unity, phase = results[bottom]

    # second stage at both ends of the swing
    edges = []
    for level in (settings.swing, corner.vdd - settings.swing):
        op = operating_point(kit, corner, servo, bias_mirror, bottom, level)
        driver = table_of(kit, corner, servo["driver"])(op["first_v"], level)
        load_point = table_of(kit, corner, servo["load"])(op["vsg"], corner.vdd - level)
        edges.append(min(driver["gm"] / driver["gds"], load_point["gm"] / load_point["gds"]))
    return {
        "out_v": round(out_v, 3),
        "gain_db": round(gain, 2),
        "ugf_mhz": round(unity * 1e-6, 4),
        "phase_deg": round(phase, 2),
        "iq_ua": round(ops[bottom]["iq"] * 1e6, 3),
        "miller_pf": round(miller * 1e12, 4),
        "tail_v": round(ops[top]["tail_v"], 4),
        "tail_gain": round(ops[top]["tail_gain"], 2),
        "pair_gain": round(min(op["pair_gain"] for op in ops.values()), 2),
        "swing_gain": round(min(edges), 2),
    }


def size(kit, limits, bias_mirror, settings=None):
    settings = settings or Settings()
    check_settings(settings)
    check_mirror(kit, bias_mirror)
    nfet, pfet = kit.device("nfet_01v8").model, kit.device("pfet_01v8").model
    tt = nominal(limits)

    # The driver's gate sits on the diode's, so it keeps the diode's current density. Its fingers are
    # the mirror's times twice the ratio of the load current to the tail current.
    driver = driver_fingers(settings)
    pb = (bias_mirror["l_um"], bias_mirror["finger_w_um"])
    servo = {
        "tail_fingers": settings.tail_fingers,
        "load_fingers": settings.load_fingers,
        "tail": device(pfet, *pb, settings.tail_fingers),
        "load": device(pfet, *pb, settings.load_fingers),
        "input": device(pfet, settings.input_l, settings.input_finger_w, settings.input_fingers),
        "mirror": device(nfet, settings.mirror_l, settings.mirror_finger_w, settings.mirror_fingers),
        "driver": device(nfet, settings.mirror_l, settings.mirror_finger_w, driver),
    }

    # square Miller capacitor for the unity gain at tt
    servo["miller"] = {"model": CAPACITOR, "w_um": 10.0, "l_um": 10.0}
    op = operating_point(kit, tt, servo, bias_mirror, min(settings.common_modes), tt.vdd / 2)
    density, grow = MIM[tt.res]
    for _ in range(4):
        unity = figures(op, mim_farad(servo["miller"], tt.res), settings.load_pf * 1e-12)[1] * 1e-6
        if not finite(unity) or not unity > 0:
            raise SizingError(f"servo_amp: the Miller capacitor cannot be sized for {settings.unity_mhz:g} MHz "
                              f"from a unity-gain frequency of {unity} MHz at {tt.name}")
        wanted = mim_farad(servo["miller"], tt.res) * unity / settings.unity_mhz
        side = round(math.sqrt(wanted / density) - grow, 1)
        servo["miller"] = {"model": CAPACITOR, "w_um": side, "l_um": side}
    capacitance = mim_farad(servo["miller"], tt.res) * 1e12
    if capacitance > settings.capacitor_max_pf:
        raise SizingError(f"servo_amp: the Miller capacitor needs {capacitance:.2f} pF for "
                          f"{settings.unity_mhz:g} MHz, over the {settings.capacitor_max_pf:g} pF allowed")

    predicted = {corner.name: predict(kit, corner, servo, bias_mirror, settings) for corner in limits.corners}
    low, high = settings.unity_range_mhz
    for key, figure, least, most, unit in (
            ("gain_db", "open-loop gain", settings.gain_min_db, None, " dB"),
            ("phase_deg", "phase margin", settings.phase_min_deg, None, " degrees"),
            ("iq_ua", "quiescent current", None, settings.iq_max_ua, " uA"),
            ("ugf_mhz", "unity-gain frequency", low, high, " MHz"),
            ("tail_gain", "tail gm/gds at the top input level", settings.saturation_gain, None, ""),
            ("pair_gain", "input pair gm/gds", settings.saturation_gain, None, ""),
            ("swing_gain", "second stage gm/gds at the ends of the swing", settings.saturation_gain, None, "")):
        values = {name: corner[key] for name, corner in predicted.items()}
        for name, value in values.items():
            if not finite(value):
                raise SizingError(f"servo_amp: {figure} of {value}{unit} at {name} is not a finite number")
        if least is not None and min(values.values()) < least:
            name = min(values, key=values.get)
            raise SizingError(f"servo_amp: {figure} of {values[name]:g}{unit} at {name}, under {least:g}{unit}")
        if most is not None and max(values.values()) > most:
            name = max(values, key=values.get)
            raise SizingError(f"servo_amp: {figure} of {values[name]:g}{unit} at {name}, over {most:g}{unit}")
    servo["miller_pf"] = round(capacitance, 3)
    servo["predicted"] = predicted
    return servo
