"""Reading and checking designs/KIT/design.toml."""

import tomllib
from pathlib import Path


class DesignError(Exception):
    pass


# what the termination cell needs, and the kind of each value
TERMINATION = {
    "z0_ohm": float, "k": float, "replica_ratio": int,
    "ma1_current_ma": float, "rds_ohm": float, "rg_ohm": float,
    "loaded_out_pf": float, "loaded_vc_ff": float,
}
CAPACITOR = {"model": str, "w_um": float, "l_um": float, "multiplier": int}
CONSTANT_GM = {"a": float, "rref_ohm": float, "current_ua": float}
SWITCH_PAIR = {"imset_ratio": int, "vihref_ratio": int, "tail_target_v": float}
PAIR_DEVICES = ("switch", "tail", "reference_switch", "reference_tail", "vihref_switch", "vihref_tail",
                "vihref_mirror")
BIAS_DEVICES = ("ms1", "ms2", "mp1", "mp2", "msu1", "msu2", "msu3")
STAGE_PARTS = {
    "replica": ("bias_copy", "sink_diode", "sink", "cascode", "thick_diode", "thick_out", "divider", "filter"),
    "servo_amp": ("tail", "load", "input", "mirror", "driver", "miller"),
    "bias_driver": ("tail", "pair"),
}
DEVICE = {"model": str, "l_um": float, "finger_w_um": float, "fingers": int}
RESISTOR = {"model": str, "w_um": float, "l_um": float}
KINDS = {int: "an integer", float: "a number", str: "a string"}


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: cannot be read ({error.strerror})") from None
    try:
        design = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    check(design, path)
    return design


def check(design, path="design"):
    termination = _table(design, "termination", path)
    _fields(termination, TERMINATION, f"{path} [termination]")
    for name in ("ma1", "ma2"):
        _fields(_table(termination, name, path, "termination."), DEVICE, f"{path} [termination.{name}]")
    _fields(_table(termination, "rg", path, "termination."), RESISTOR, f"{path} [termination.rg]")
    _fields(_table(termination, "rbias", path, "termination."), RESISTOR, f"{path} [termination.rbias]")
    _fields(_table(termination, "cc", path, "termination."), CAPACITOR, f"{path} [termination.cc]")
    replica = _table(termination, "replica", path, "termination.")
    _fields(replica, {"fingers": int}, f"{path} [termination.replica]")

    # the replica is one unit of the same array, so the ratio follows from the finger counts
    ma1, ma2 = termination["ma1"], termination["ma2"]
    if ma1["fingers"] != ma2["fingers"]:
        raise DesignError(f"{path}: Ma1 and Ma2 share one diffusion, so they need equal finger counts")
    if ma1["fingers"] % 2 or replica["fingers"] % 2:
        raise DesignError(f"{path}: the array is mirrored, so finger counts must be even")
    if ma1["fingers"] != termination["replica_ratio"] * replica["fingers"]:
        raise DesignError(f"{path}: {ma1['fingers']} Ma1 fingers over {replica['fingers']} replica fingers "
                          f"is not the replica ratio {termination['replica_ratio']}")
    if ma2["finger_w_um"] < ma1["finger_w_um"]:
        raise DesignError(f"{path}: the diffusion steps up from Ma1 to Ma2, so Ma2's fingers "
                          f"cannot be narrower than Ma1's")

    # The tool trims k against Ma1's output conductance, a few percent from 1 + Rg/Z0. Far from it the
    # bias driver no longer holds VC still and the delivered share is lost.
    k = 1 + termination["rg_ohm"] / termination["z0_ohm"]
    if abs(termination["k"] - k) > 0.2 * k:
        raise DesignError(f"{path}: k = {termination['k']} is more than 20% from 1 + Rg/Z0 = {k:.3g}")

    for name in ("ma1", "ma2"):
        if termination[name]["l_um"] < 0.15:
            raise DesignError(f"{path}: {name} length {termination[name]['l_um']} um is under the kit's 0.15 um")

    bias = _table(design, "constant_gm", path)
    _fields(bias, CONSTANT_GM, f"{path} [constant_gm]")
    for name in BIAS_DEVICES:
        _fields(_table(bias, name, path, "constant_gm."), DEVICE, f"{path} [constant_gm.{name}]")
    if bias["a"] <= 1:
        raise DesignError(f"{path}: a = {bias['a']} must be over 1, or the constant-gm bias has no solution but zero")

    pair = _table(design, "switch_pair", path)
    _fields(pair, SWITCH_PAIR, f"{path} [switch_pair]")
    for name in PAIR_DEVICES:
        _fields(_table(pair, name, path, "switch_pair."), DEVICE, f"{path} [switch_pair.{name}]")
    for name in ("level", "pullup", "ramp"):
        _fields(_table(pair, name, path, "switch_pair."), RESISTOR, f"{path} [switch_pair.{name}]")

    # each reference is whole fingers of the device it mirrors, at its ratio
    for main, copy, ratio in (("switch", "reference_switch", "imset_ratio"), ("tail", "reference_tail", "imset_ratio"),
                              ("switch", "vihref_switch", "vihref_ratio"), ("tail", "vihref_tail", "vihref_ratio")):
        if (pair[main]["fingers"] != pair[ratio] * pair[copy]["fingers"]
                or pair[main]["finger_w_um"] != pair[copy]["finger_w_um"] or pair[main]["l_um"] != pair[copy]["l_um"]):
            raise DesignError(f"{path}: [switch_pair.{copy}] is not 1/{pair[ratio]} of [switch_pair.{main}] in "
                              f"whole fingers of the same size")

    stage = _table(design, "output_stage", path)
    mim = stage.get("out_mim_pf")
    if not isinstance(mim, (int, float)) or isinstance(mim, bool) or mim < 0:
        raise DesignError(f"{path} [output_stage]: out_mim_pf = {mim!r} is not a number of 0 or more")
    if mim > 0 and "cout" not in stage:
        raise DesignError(f"{path}: {mim} pF of MIM at OUT, but no table [output_stage.cout]")
    if "cout" in stage:
        _fields(_table(stage, "cout", path, "output_stage."), CAPACITOR, f"{path} [output_stage.cout]")
    check_stage(design, path)


def check_stage(design, path):
    """The stage's other cells: every device present and whole, and the copies that must match."""
    for cell, parts in STAGE_PARTS.items():
        table = _table(design, cell, path)
        for name in parts:
            part = _table(table, name, path, f"{cell}.")
            where = f"{path} [{cell}.{name}]"
            if "fingers" in part:
                _fields(part, DEVICE, where)
            else:
                _fields(part, RESISTOR, where)
                for count in ("multiplier", "units"):
                    if count in part:
                        _fields(part, {count: int}, where)

    # mirrors of the constant-gm's diode are the same device as what they copy
    mirror = design["constant_gm"]["mp2"]
    for cell, name in (("servo_amp", "tail"), ("servo_amp", "load"), ("replica", "bias_copy")):
        copy = design[cell][name]
        if (copy["model"], copy["l_um"], copy["finger_w_um"]) != (mirror["model"], mirror["l_um"], mirror["finger_w_um"]):
            raise DesignError(f"{path}: [{cell}.{name}] copies the constant-gm's PMOS diode, so it needs its "
                              f"model, length and finger width")

    # the feed's own mirrors, each output the same device as its diode
    feed = design["replica"]
    for diode, out in (("sink_diode", "sink"), ("thick_diode", "thick_out")):
        if any(feed[diode][key] != feed[out][key] for key in ("model", "l_um", "finger_w_um")):
            raise DesignError(f"{path}: [replica.{out}] mirrors [replica.{diode}], so it needs its model, length "
                              f"and finger width")
    _fields(feed, {"divider_top": int, "divider_bottom": int, "ma1_per_bias": float}, f"{path} [replica]")


def _table(parent, name, path, prefix=""):
    if not isinstance(parent.get(name), dict):
        raise DesignError(f"{path}: table [{prefix}{name}] is missing")
    return parent[name]


def _fields(table, wanted, where):
    for key, kind in wanted.items():
        if key not in table:
            raise DesignError(f"{where}: {key} is missing")
        value = table[key]
        ok = isinstance(value, kind) or (kind is float and isinstance(value, int))
        if not ok or isinstance(value, bool):
            raise DesignError(f"{where}: {key} = {value!r} is not {KINDS[kind]}")
        if kind in (int, float) and value <= 0:
            raise DesignError(f"{where}: {key} = {value!r} must be positive")
