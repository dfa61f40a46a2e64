"""Running the project's decks outside signoff, for the tests."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


class DeckError(Exception):
    pass


def model_section(corner):
    """The kit library's section for a corner, with its includes made absolute. ngspice's own
    .lib reads the whole library file first, which takes seconds."""
    lines = MODELS.read_text().splitlines()
    start, end = lines.index(f".lib {corner}"), lines.index(f".endl {corner}")
    section = "\n".join(lines[start + 1:end])
    return re.sub(r"(?m)^(\.include\s+)(\S+)", lambda match: f"{match[1]}{MODELS.parent / match[2]}", section)


def run_deck(deck, folder, replace=None, corner="tt", output_wanted=False):
    """Run benches/DECK at tt with includes made absolute, and return the printed 'name = value' figures,
    with ngspice's whole output too if asked. Any error or warning from ngspice is a DeckError."""
    path = ROOT / "benches" / deck
    text = path.read_text()
    for old, new in (replace or {}).items():
        assert old in text, f"{old} is not in {deck}"
        text = text.replace(old, new)

    def absolute(match):
        return f"{match[1]}{(path.parent / match[2]).resolve()}"

    text = re.sub(r"(?m)^(\.include\s+)(\S+)", absolute, text)
    title, body = text.split("\n", 1)
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(f"{title}\n{model_section(corner)}\n{body}")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    output = done.stdout + done.stderr

    # ngspice drops a line it cannot read with only a warning, and runs on
    complaint = re.search(r"(?im)^(error|warning).*$", output)
    if done.returncode != 0 or complaint:
        raise DeckError(f"{deck}: {complaint[0] if complaint else f'ngspice exit {done.returncode}'}\n{output}")
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s+=\s+(\S+)", output)}
    return (figures, output) if output_wanted else figures
