"""Running the project's decks outside signoff, for the tests."""

import os
import re
import subprocess
from pathlib import Path

import jinja2

from reed_match import corners, decks, kits

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/output_stage_sky130.limits.toml"
KIT = kits.load("sky130")


DeckError = decks.DeckError


def corner_models(corner):
    """Model lines and temperature of a corner of the locked limits file, as the sign-off builds them,
    or of a (process, resistor corner, temperature) of the sizing's own."""
    if isinstance(corner, tuple):
        process, res, temp = corner
        return f"{KIT.model_lines(process, res, res)}.temp {temp:g}\n"
    for entry in corners.read_limits(LIMITS).corners:
        if entry.name == corner:
            return f"{KIT.model_lines(entry.process, entry.res, entry.res)}.temp {entry.temp:g}\n"
    raise KeyError(f"no corner {corner} in {LIMITS}")


def run_deck(deck, folder, replace=None, corner="tt", output_wanted=False):
    """Run benches/DECK at a corner of the limits file with includes made absolute, and return the printed
    'name = value' figures, with ngspice's whole output too if asked. Any error or warning from ngspice
    is a DeckError."""
    path = ROOT / "benches" / deck
    text = path.read_text()
    for old, new in (replace or {}).items():
        assert old in text, f"{old} is not in {deck}"
        text = text.replace(old, new)

    def absolute(match):
        return f"{match[1]}{(path.parent / match[2]).resolve()}"

    text = re.sub(r"(?m)^(\.include\s+)(\S+)", absolute, text)
    title, body = text.split("\n", 1)
    figures, output = run_spice(f"{title}\n{corner_models(corner)}{body}", folder, deck)
    return (figures, output) if output_wanted else figures


def run_spice(text, folder, name="deck"):
    """Run a deck's text in its own folder on one thread, and return its printed 'name = value' figures
    and ngspice's whole output. Any error or warning from ngspice is a DeckError."""
    output = decks.run(KIT, folder, text, name, timeout=300)
    figures = {key: float(value) for key, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", output)}
    return figures, output


def netlist_cell(cell, values, folder):
    """A cell's templates rendered with values, netlisted by xschem and opened up as the Makefile's simnet
    rule does, for a cell sized afresh rather than the committed one."""
    folder = Path(folder)
    templates = jinja2.Environment(loader=jinja2.PackageLoader("reed_match", "templates/xschem"),
                                   undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    for kind in ("sch", "sym"):
        (folder / f"{cell}.{kind}").write_text(templates.get_template(f"{cell}.{kind}.j2").render(values))
    (folder / "home/.xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(folder / "home"))
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment.setdefault("PDK", "sky130A")
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
                           "--tcl", "set top_subckt 1; set lvs_netlist 0", "-o", str(folder),
                           "-N", f"{cell}.spice", str(folder / f"{cell}.sch")],
                          cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise DeckError(f"xschem could not netlist {cell}:\n{done.stdout}{done.stderr}")
    path = folder / f"{cell}.spice"
    text = re.sub(r"(?m)^\*\*\.subckt ", ".subckt ", path.read_text())
    path.write_text(re.sub(r"(?m)^\*\*\.ends", ".ends", text))
    return path
