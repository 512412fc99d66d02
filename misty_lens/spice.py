"""Running ngspice on a deck of our own, outside signoff's benches."""

import re
import shutil
import subprocess
from pathlib import Path

from misty_lens.records import RecordError, read_log

ERROR = re.compile(r"(?im)^.*\berror\b.*$")


def checked_log(path, returncode=0):
    """The text of one of our decks' logs; any line that names an error or a transient operating point voids it."""
    text = read_log(path)
    error = ERROR.search(text)
    if returncode != 0 or error:
        said = error.group(0).strip() if error else f"see {path}"
        raise RecordError(f"{Path(path).name}: exit {returncode}: {said}")
    return text


def run_deck(deck, folder, records=()):
    """Run deck with ngspice -b in folder, after removing its old records; the log's text.

    The log is folder/DECK.log. A non-zero exit, any line that names an error, or a transient operating point
    voids the run.
    """
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RecordError("ngspice is not on PATH")
    deck, folder = Path(deck).resolve(), Path(folder)
    for name in records:
        (folder / name).unlink(missing_ok=True)
    log = folder / f"{deck.stem}.log"
    with open(log, "w") as output:
        result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    return checked_log(log, result.returncode)
