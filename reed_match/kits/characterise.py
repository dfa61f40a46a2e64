"""Writes a kit's device tables from batch ngspice runs.

    python -m reed_match.kits.characterise sky130 --jobs 6

Each run holds one device, of nf=2 fingers and the xschem symbol's drain and source
geometry, at one process, temperature, L and finger width, with its source and bulk at
0 V, so the tables hold gmb there and no larger body effect. A nested .dc sweeps vgs and vds, and the model's
operating-point figures are read at every point.
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from . import KitError, load, table

FINGERS = 2
VGS_STEP = 0.1
VGS = tuple(round(VGS_STEP * k, 1) for k in range(19))
VDS = (0.02, 0.05, 0.1, 0.2, 0.35, 0.5, 0.7, 0.9, 1.1, 1.3, 1.5, 1.8, 1.98)

# A nested .dc steps evenly, so vds goes in 10 mV steps and the points of VDS are picked out.
VDS_STEP = 0.01
RESISTOR_LENGTHS = (0.5, 1.0, 1.5, 2.0, 3.0, 5.0, 10.0, 20.0, 50.0, 100.0)
REPORTED = ("id", "gm", "gds", "gmbs", "vgs", "vds", "cgs", "cgd", "cgb", "cbd", "cgso", "cgdo", "cgbo", "capbd")


class RunError(Exception):
    pass


def instance(model, l, wf, nf):
    """One device with the xschem symbol's diffusion areas, perimeters and squares."""
    return (f".param nf={nf} W={nf * wf:g}\n"
            f"xm1 d g 0 0 {model} l={l:g} w={{W}} nf={{nf}}"
            " ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'"
            " pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'"
            " nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0\n")


def ngspice(kit, folder, deck):
    """Run a deck in its own folder. ngspice drops a line it cannot read with only a warning, so a
    warning fails the run as an error does."""
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(kit.spiceinit)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    (folder / "run.log").write_text(output)
    complaint = re.search(r"(?im)^.*\b(error|warning)\b.*$", output)
    if done.returncode != 0 or complaint:
        raise RunError(f"{folder}: {complaint[0].strip() if complaint else f'ngspice exit {done.returncode}'}")
    return output


def device_run(job):
    """Rows of one (device, process, temp, L, wf) run, per um of total width."""
    kit_name, device_name, process, temp, l, wf, folder = job
    kit = load(kit_name)
    device = kit.device_kind(device_name)
    sense = 1 if device.polarity == "n" else -1
    width = FINGERS * wf
    point = f"@m.xm1.m{device.model}"
    vectors = ["v(g)", "v(d)", "i(vd)"] + [f"{point}[{name}]" for name in REPORTED]
    deck = (f"* {device_name} at {process}, {temp} C, l {l:g}, wf {wf:g}\n"
            f"{kit.model_lines(process)}.temp {temp}\n"
            f"{instance(device.model, l, wf, FINGERS)}"
            "vg g 0 0\nvd d 0 0\n"
            ".control\n"
            f"save {' '.join(vectors)}\n"
            f"dc vg 0 {sense * VGS[-1]:g} {sense * VGS_STEP:g} vd 0 {sense * VDS[-1]:g} {sense * VDS_STEP:g}\n"
            "set wr_vecnames\nset wr_singlescale\noption numdgt=8\n"
            f"wrdata sweep.txt {' '.join(vectors)}\n"
            ".endc\n.end\n")
    ngspice(kit, folder, deck)

    data = np.loadtxt(folder / "sweep.txt", skiprows=1, ndmin=2)
    points = len(VGS) * (round(VDS[-1] / VDS_STEP) + 1)
    if data.shape != (points, 1 + len(vectors)):
        raise RunError(f"{folder}: sweep.txt has shape {data.shape}, not ({points}, {1 + len(vectors)})")
    columns = dict(zip(["sweep"] + vectors, data.T))
    reported = {name: columns[f"{point}[{name}]"] for name in REPORTED}
    vgs, vds = sense * columns["v(g)"], sense * columns["v(d)"]
    current = -sense * columns["i(vd)"]

    # terminal gm and gds
    # The model's gm, gds and gmbs, and its vgs and vds (magnitudes for the pfet), are those of
    # its internal source and drain, behind nrs and nrd. The drop at the largest current gives
    # the two resistances.
    top = int(np.argmax(current))
    source = (vgs[top] - reported["vgs"][top]) / current[top]
    drain = (vds[top] - reported["vds"][top]) / current[top] - source
    if not (0 <= source < 1e4 and 0 <= drain < 1e4):
        raise RunError(f"{folder}: series resistances {source:.4g} and {drain:.4g} ohm make no sense")
    degeneration = 1 + (reported["gm"] + reported["gmbs"]) * source + reported["gds"] * (source + drain)

    # ngspice's cXY is dQX/dVY, so a capacitance between two terminals is its negative
    quantities = {
        "id": current,
        "gm": reported["gm"] / degeneration,
        "gds": reported["gds"] / degeneration,
        "gmb": reported["gmbs"] / degeneration,
        "cgs": reported["cgso"] - reported["cgs"],
        "cgd": reported["cgdo"] - reported["cgd"],
        "cgb": reported["cgbo"] - reported["cgb"],
        "cdb": reported["capbd"] - reported["cbd"],
    }
    rows = []
    for gate in VGS:
        for drain_voltage in VDS:
            found = np.flatnonzero((abs(vgs - gate) < 1e-6) & (abs(vds - drain_voltage) < 1e-6))
            if len(found) != 1:
                raise RunError(f"{folder}: vgs {gate} V, vds {drain_voltage} V is in the sweep {len(found)} times")
            values = [quantities[name][found[0]] / width for name in table.QUANTITIES]
            rows.append((process, temp, l, wf, gate, drain_voltage, *values))
    return rows


def resistor_run(job):
    kit_name, resistor_name, res, temp, folder = job
    kit = load(kit_name)
    resistor = kit.resistor_kind(resistor_name)
    # The kit has no corner with res and cap apart, and cap has no part in a resistor's value.
    lines = [f"* {resistor_name} at res {res}, {temp} C", kit.model_lines("tt", res, res).rstrip(), f".temp {temp}"]
    for i, length in enumerate(RESISTOR_LENGTHS):
        lines += [f"xr{i} r{i} 0 0 {resistor.model} l={length:g}", f"vr{i} r{i} 0 1"]
    lines += [".control", "op"]
    lines += [f"let ohm{i} = -1/i(vr{i})\nprint ohm{i}" for i in range(len(RESISTOR_LENGTHS))]
    lines += [".endc", ".end", ""]
    output = ngspice(kit, folder, "\n".join(lines))

    printed = dict(re.findall(r"(?m)^(ohm\d+)\s+=\s+(\S+)", output))
    rows = []
    for i, length in enumerate(RESISTOR_LENGTHS):
        if f"ohm{i}" not in printed:
            raise RunError(f"{folder}: ngspice printed no value for l {length:g}")
        rows.append((res, temp, length, float(printed[f"ohm{i}"])))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m reed_match.kits.characterise", description=__doc__.split("\n")[0])
    parser.add_argument("kit")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    parser.add_argument("--out", type=Path, help="folder of the tables (default: the kit's folder in the package)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs takes 1 or more")

    try:
        kit = load(args.kit)
    except KitError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    out = args.out or kit.tables
    out.mkdir(parents=True, exist_ok=True)
    work = Path(tempfile.mkdtemp(prefix=f"reed_match_characterise_{kit.name}_"))
    started = time.monotonic()

    # one run a device, process, temperature, length and finger width
    device_jobs = {name: [(kit.name, name, process, temp, l, wf, work / f"{name}_{process}_{temp}_{l:g}_{wf:g}")
                          for process in kit.processes for temp in kit.temps
                          for l in kit.lengths for wf in kit.finger_widths]
                   for name in kit.device_kinds()}
    resistor_jobs = {name: [(kit.name, name, res, temp, work / f"{name}_{res}_{temp}")
                            for res in kit.corners for temp in kit.temps]
                     for name in kit.resistor_kinds()}

    written = []
    with ProcessPoolExecutor(args.jobs) as pool:
        try:
            for name, jobs in device_jobs.items():
                rows = [row for rows in pool.map(device_run, jobs) for row in rows]
                note = (f"{kit.device_kind(name).model}, nf={FINGERS}, source and bulk at 0 V; "
                        "per um of total width: id A, gm, gds and gmb S, capacitances F")
                table.write_device(out / f"{name}.csv.gz", note, rows)
                written.append(out / f"{name}.csv.gz")
            for name, jobs in resistor_jobs.items():
                rows = [row for rows in pool.map(resistor_run, jobs) for row in rows]
                note = f"{kit.resistor_kind(name).model}, drawn length l um, value ohm"
                table.write_resistor(out / f"{name}.csv", note, rows)
                written.append(out / f"{name}.csv")
        except (RunError, KitError) as error:
            pool.shutdown(cancel_futures=True)
            print(f"characterise: {error}\nThe runs are kept in {work}", file=sys.stderr)
            return 1

    shutil.rmtree(work)
    runs = sum(len(jobs) for jobs in device_jobs.values()) + sum(len(jobs) for jobs in resistor_jobs.values())
    print(f"{runs} ngspice runs in {time.monotonic() - started:.0f} s with {args.jobs} jobs")
    for path in written:
        print(f"{path}: {math.ceil(path.stat().st_size / 1024)} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
