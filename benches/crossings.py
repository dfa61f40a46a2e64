import argparse
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from reed_match import corners, decks, kits

ROOT = Path(__file__).resolve().parent.parent
PROJECT = ROOT / "signoff/output_stage_sky130.toml"
LIMITS = ROOT / "signoff/output_stage_sky130.limits.toml"
RUNS = ROOT / "build/crossings"
DOC = ROOT / "doc/crossings.rst"

# rows judged here, by the file that holds their limits
PROJECT_ROWS = ("dc_switch_margin", "dc_tail_margin", "dc_ma1_current", "dc_driver_margin", "dc_feed_margin",
                "dc_device_voltage")
LOCKED_ROWS = ("imod_accuracy", "termination_impedance", "return_loss")

# run plan
LASER_SUPPLIES = (3.135, 3.3, 3.465)
IMOD_MA = {"dc": (10, 25, 40), "termination": (10, 40)}

# The figures that each bench must print, and how often: per-state figures come once for each
# static data state, switch A on first.
PRINTS = {
    "dc": {"ma1_error_pct": 1, "switch_margin_v": 2, "tail_margin_v": 2, "driver_margin_v": 1,
           "feed_margin_v": 2, "device_vmax_v": 1, "imod_error_pct": 1, "power_mw": 1, "outf_residual_mv": 1},
    "termination": {"zout_100m_ohm": 2, "rl_min_db": 1, "rl_min_hz": 1},
}
STATES = ("switch A on", "switch A off")
DECIMALS = {"V": 3, "%": 2, "ohm": 2, "dB": 2}


class CrossingError(Exception):
    pass


class FigureError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    process: str
    temp: float
    vdd: float
    res: str
    origin: str

    @property
    def name(self):
        vdd = f"{self.vdd:g}".replace(".", "v")
        return f"{self.process}_{self.temp:g}c_{vdd}_res_{self.res}"


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    source: str

    def margin(self, value):
        """How far a value sits inside the row's limits, negative when past one."""
        margins = [math.inf]
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def met(self, value):
        return self.margin(value) >= 0


@dataclass
class Run:
    crossing: Crossing
    bench: str
    imod_ma: float
    laser_supply: float
    figures: dict = field(default_factory=dict)
    error: str = ""

    @property
    def folder(self):
        return RUNS / self.crossing.name / f"{self.bench}_{self.imod_ma:g}ma_{self.laser_supply:g}v"

    @property
    def label(self):
        return f"{self.imod_ma:g} mA, {self.laser_supply:g} V"


@dataclass
class Verdict:
    row: Row
    worst: float | None = None
    where: str = ""
    failures: list = field(default_factory=list)

    @property
    def met(self):
        return not self.failures and self.worst is not None and self.row.met(self.worst)


def crossings(limits=LIMITS):
    """The corner crossings, each a locked corner with its temperature, VDD or resistors taken from the
    other process's corner or from the lowest VDD of any."""
    locked = {corner.name: corner for corner in corners.read_limits(limits).corners}
    try:
        slow, fast = locked["ss_hot"], locked["ff_cold"]
    except KeyError as error:
        raise CrossingError(f"{limits}: no corner {error}") from None
    lowest = min(corner.vdd for corner in locked.values())
    return [
        Crossing(slow.process, fast.temp, slow.vdd, slow.res, f"ss_hot at ff_cold's {fast.temp:g} C"),
        Crossing(fast.process, slow.temp, lowest, fast.res, f"ff_cold at ss_hot's {slow.temp:g} C and the lowest VDD"),
        Crossing(slow.process, slow.temp, slow.vdd, fast.res, "ss_hot with ff_cold's resistors"),
        Crossing(fast.process, fast.temp, fast.vdd, slow.res, "ff_cold with ss_hot's resistors"),
    ]


def read_rows(project=PROJECT, limits=LIMITS):
    """The judged rows with their limits, the project's from the sign-off configuration and the rest from
    the locked limits file."""
    rows = []
    for path, names in ((project, PROJECT_ROWS), (limits, LOCKED_ROWS)):
        try:
            with open(path, "rb") as file:
                specs = {spec.get("name"): spec for spec in tomllib.load(file).get("spec", [])}
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"{path}: {error}") from None
        for name in names:
            spec = specs.get(name)
            if spec is None:
                raise CrossingError(f"{path}: row {name} is missing")
            bench, _, figure = spec.get("figure", "").partition(".")
            if bench not in PRINTS or figure not in PRINTS[bench]:
                raise CrossingError(f"{path}: row {name} judges {spec.get('figure')!r}, which neither bench prints")
            bounds = [spec.get(bound) for bound in ("min", "max")]
            for bound in bounds:
                if bound is not None and (isinstance(bound, bool) or not isinstance(bound, (int, float))):
                    raise CrossingError(f"{path}: row {name} has a limit that is not a number")
            if bounds == [None, None]:
                raise CrossingError(f"{path}: row {name} has no limit")
            rows.append(Row(name, bench, figure, *(None if bound is None else float(bound) for bound in bounds),
                            spec.get("unit", ""), path.name))
    return rows


# runs

def read_figures(bench, output):
    """The figures that a bench printed as 'name = value', each a list in the order printed."""
    printed = {}
    for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", output.replace("\r", "\n")):
        printed.setdefault(name, []).append(value)
    figures = {}
    for name, count in PRINTS[bench].items():
        values = printed.get(name, [])
        if len(values) != count:
            raise FigureError(f"{name} printed {len(values)} times, {count} wanted")
        try:
            figures[name] = [float(value) for value in values]
        except ValueError:
            raise FigureError(f"{name} = {' '.join(values)} is not a number") from None
        if not all(math.isfinite(value) for value in figures[name]):
            raise FigureError(f"{name} = {' '.join(values)} is not a number")
    return figures


def run(kit, job):
    """One run in its own folder, on one thread."""
    shutil.rmtree(job.folder, ignore_errors=True)
    job.folder.mkdir(parents=True)
    levels = {"vdd": job.crossing.vdd, "imod_ma": job.imod_ma, "laser_supply": job.laser_supply}
    try:
        deck = decks.text(kit, ROOT / "benches" / f"{job.bench}.sp", job.crossing.process, job.crossing.res,
                          job.crossing.temp, levels)
        output = decks.run(kit, job.folder, deck, job.bench)
    except (decks.DeckError, kits.KitError) as error:
        job.error = str(error).splitlines()[0].removeprefix(f"{job.bench}: ")
        (job.folder / "run.out").write_text(str(error))
        return job
    (job.folder / "run.out").write_text(output)
    try:
        job.figures = read_figures(job.bench, output)
    except FigureError as error:
        job.error = str(error)
    return job


def plan(crossing_list):
    return [Run(crossing, bench, imod_ma, laser_supply)
            for crossing in crossing_list
            for bench in ("dc", "termination")
            for imod_ma in IMOD_MA[bench]
            for laser_supply in LASER_SUPPLIES]


# judging

def judge(row, runs):
    """A row's worst figure over a crossing's runs, the one least inside or furthest past its limits;
    the first in run order wins a tie. A run that failed misses the row."""
    verdict = Verdict(row)
    runs = [job for job in runs if job.bench == row.bench]
    if not runs:
        verdict.failures.append(f"no {row.bench} run")
    for job in runs:
        if job.error:
            verdict.failures.append(f"{row.bench} at {job.label} failed: {job.error}")
            continue
        values = job.figures.get(row.figure)
        if not values:
            verdict.failures.append(f"{row.bench} at {job.label} has no {row.figure}")
            continue
        for index, value in enumerate(values):
            if verdict.worst is None or row.margin(value) < row.margin(verdict.worst):
                verdict.worst = value
                verdict.where = where(job, row, index, len(values))
    return verdict


def where(job, row, index, count):
    parts = [job.label]
    if count == len(STATES):
        parts.append(STATES[index])
    if row.figure == "rl_min_db" and "rl_min_hz" in job.figures:
        parts.append(f"at {job.figures['rl_min_hz'][0] / 1e9:.2f} GHz")
    return ", ".join(parts)


# the page

def number(value, unit):
    text = f"{value:+.{DECIMALS.get(unit, 3)}f}" if unit == "%" else f"{value:.{DECIMALS.get(unit, 3)}f}"
    return f"{text}%" if unit == "%" else f"{text} {unit}".strip()


def limit_text(row):
    if row.low is not None and row.high is not None:
        low = number(row.low, row.unit).removesuffix("%").removesuffix(f" {row.unit}")
        return f"{low} to {number(row.high, row.unit)}"
    if row.low is not None:
        return f"at least {number(row.low, row.unit)}"
    return f"at most {number(row.high, row.unit)}"


def table(title, header, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for line in [header] + lines:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text + [""]


def document(crossing_list, rows, runs, commit, jobs):
    temps = sorted({crossing.temp for crossing in crossing_list})
    vdds = sorted({crossing.vdd for crossing in crossing_list})
    lines = [
        ".. Generated by make crossings (benches/crossings.py) from the runs in build/crossings; do not edit.",
        "",
        "Corner crossings",
        "================",
        "",
        "The output stage is signed off at tt, ss_hot and ff_cold, the locked corners of "
        f"``signoff/output_stage_sky130.limits.toml``. The specification's ranges allow {temps[0]:g} to "
        f"{temps[-1]:g} C and VDD from {vdds[0]:g} to {vdds[-1]:g} V at either process, and the resistors may "
        "sit at either corner whatever the transistors "
        "do, so the dc and termination benches also run, once and outside CI, where those ranges cross the "
        "locked corners. Each crossing is a locked corner with one or two of its settings taken from the other, "
        "so that a miss points to what moved. The MIM capacitors follow the resistors' corner, as at the locked "
        "corners.",
        "",
    ]
    lines += table("Crossings", ["Crossing", "Process", "Temperature", "VDD", "Resistors", "Taken from"],
                   [[f"``{crossing.name}``", crossing.process, f"{crossing.temp:g} C", f"{crossing.vdd:g} V",
                     crossing.res, crossing.origin] for crossing in crossing_list])
    lines += [
        "The slow transistors with low resistors keep ss_hot's temperature and VDD, and the fast ones with high "
        "resistors keep ff_cold's. Those are the settings where each process is already at its worst: slow "
        "devices, hot and on the lowest VDD, leave the switches, the tail and the bias driver the least "
        "headroom, and fast devices, cold and on the highest VDD, carry the most current and put the most "
        "voltage across Ma1. Only the resistors then move, and with them Rg against k, Rbias and the "
        "servo's dividers.",
        "",
        f"The figures come from ``make crossings`` at {commit}, with {jobs} runs at a time, on the schematic "
        "netlist ``build/sky130/output_stage.spice`` and the bench parameters "
        "``build/sky130/termination_params.spice``. The dc bench runs at Imod of "
        f"{', '.join(f'{value:g}' for value in IMOD_MA['dc'])} mA and the termination bench at "
        f"{' and '.join(f'{value:g}' for value in IMOD_MA['termination'])} mA, each at laser supplies of "
        f"{', '.join(f'{value:g}' for value in LASER_SUPPLIES)} V, {len(runs)} runs in all. Each table gives a "
        "row's worst figure over a crossing's runs, the one least inside or furthest past its limits, and where "
        "it falls. The dc rows take their limits from ``signoff/output_stage_sky130.toml``, and imod_accuracy, "
        "termination_impedance and return_loss from the locked limits file. A run that fails, with an error "
        "or warning from ngspice or a figure missing, misses every row of its bench.",
        "",
    ]

    misses = []
    for crossing in crossing_list:
        own = [job for job in runs if job.crossing == crossing]
        lines += [f"``{crossing.name}``", "-" * (len(crossing.name) + 4), ""]
        body = []
        for row in rows:
            verdict = judge(row, own)
            worst = "none" if verdict.worst is None else number(verdict.worst, row.unit)
            state = "met" if verdict.met else "missed"
            if verdict.failures:
                state += f", {len(verdict.failures)} {'run' if len(verdict.failures) == 1 else 'runs'} failed"
            body.append([row.name, limit_text(row), worst, verdict.where or "none", state])
            if verdict.worst is not None and not row.met(verdict.worst):
                misses.append(f"``{crossing.name}``: {row.name}, {number(verdict.worst, row.unit)} at "
                              f"{verdict.where}, against {limit_text(row)}")
        lines += table(crossing.name, ["Row", "Limit", "Worst", "Where", "Verdict"], body)
        for job in own:
            if job.error:
                misses.append(f"``{crossing.name}``: the {job.bench} run at {job.label} failed: {job.error}")

    lines += ["Misses", "------", ""]
    lines += [f"* {miss}" for miss in misses] if misses else ["Every row is met at every crossing."]
    return "\n".join(lines) + "\n"


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise CrossingError(f"git rev-parse: {done.stderr.strip()}")
    return done.stdout.strip()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/crossings.py",
                                     description="Runs the dc and termination benches at the corner crossings "
                                                 "and writes doc/crossings.rst.")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at a time (2)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")
    try:
        kit = kits.load("sky130")
        crossing_list = crossings()
        rows = read_rows()
        revision = commit()
    except (CrossingError, corners.SizingError, kits.KitError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    jobs = plan(crossing_list)
    start = time.monotonic()
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for job in pool.map(lambda job: run(kit, job), jobs):
            state = f"failed: {job.error}" if job.error else "done"
            print(f"{job.crossing.name} {job.bench} {job.label}: {state}", flush=True)
    minutes = (time.monotonic() - start) / 60

    DOC.write_text(document(crossing_list, rows, jobs, revision, args.jobs))
    failed = sum(1 for job in jobs if job.error)
    print(f"{len(jobs)} runs in {minutes:.1f} min, {failed} failed; wrote {DOC.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
