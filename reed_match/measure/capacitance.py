"""Extracted capacitance on the termination's VC and VG nets, printed after each termination_cell run.

Magic names every piece of a net NET__..., and writes the labelled internal net VG in lower case, so a
terminal counts for a net by its name up to the first double underscore, in any case. A capacitor
between VC and VG lies beside Cc and is printed apart from the load of either net.
"""

import os
import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}


class NetlistError(Exception):
    pass


def spice_number(text):
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    return float(found[1]) * SCALE.get(found[2] or "", 1.0)


def net_of(terminal):
    return terminal.split("__")[0].lower()


def capacitance(text, cell="termination"):
    """VC's and VG's capacitance to every net but each other, and between the two, in farads."""
    block = re.search(rf"(?ims)^\.subckt\s+{cell}\s(.*?)^\.ends", text)
    if not block:
        raise NetlistError(f"the netlist has no .subckt {cell}")
    sums = {"vc": 0.0, "vg": 0.0, "vc_vg": 0.0}
    for line in block[1].replace("\n+", " ").splitlines():
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise NetlistError(f"capacitor line not understood: {line.strip()}")
        value = spice_number(fields[3])
        ends = {net_of(fields[1]), net_of(fields[2])}
        if ends == {"vc", "vg"}:
            sums["vc_vg"] += value
        else:
            for net in ("vc", "vg"):
                if net in ends:
                    sums[net] += value
    return sums


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ""))
    path = folder / "cells.spice"
    try:
        sums = capacitance(path.read_text())
    except OSError as error:
        print(f"capacitance: {path} cannot be read ({error.strerror})", file=sys.stderr)
        return 1
    except NetlistError as error:
        print(f"capacitance: {path}: {error}", file=sys.stderr)
        return 1
    print(f"vc_cap_ff = {sums['vc'] * 1e15:.3f}")
    print(f"vg_cap_ff = {sums['vg'] * 1e15:.3f}")
    print(f"vc_vg_cap_ff = {sums['vc_vg'] * 1e15:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
