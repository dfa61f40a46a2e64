"""Bench decks run outside the sign-off, with the kit's models put in front, each in a folder of its own."""

import re
import subprocess
from pathlib import Path


class DeckError(Exception):
    pass


def text(kit, path, process, res, temp, params=None):
    """A bench deck with its .param lines set, its includes made whole paths and the kit's models, with
    the resistor and capacitor corner res, after the title line."""
    path = Path(path)
    deck = path.read_text()
    for name, value in (params or {}).items():
        deck, count = re.subn(rf"(?m)^\.param {name}=\S+$", f".param {name}={value:g}", deck)
        if count != 1:
            raise DeckError(f"{path.name} has {count} lines .param {name}, one wanted")
    deck = re.sub(r"(?m)^(\.include\s+)(\S+)", lambda match: f"{match[1]}{(path.parent / match[2]).resolve()}", deck)
    title, body = deck.split("\n", 1)
    return f"{title}\n{kit.model_lines(process, res, res)}.temp {temp:g}\n{body}"


def complaint(output, returncode):
    """What makes a run fail, or an empty string. ngspice drops a line that it cannot read with only a
    warning and runs on, so any error or warning counts."""
    # the progress line ends in a carriage return, which a text-mode pipe already turns into a newline
    found = re.search(r"(?im)^(error|warning).*$", output.replace("\r", "\n"))
    if found:
        return found[0].strip()
    return f"ngspice exit {returncode}" if returncode != 0 else ""


def run(kit, folder, deck, name="deck", timeout=None):
    """ngspice on one deck's text in folder, on one thread; its whole output, or a DeckError that names
    the deck and what failed, with the output after it."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(kit.spiceinit)
    (folder / "run.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout)
    output = done.stdout + done.stderr
    found = complaint(output, done.returncode)
    if found:
        raise DeckError(f"{name}: {found}\n{output}")
    return output
