"""Running an ngspice deck from a command bench, and failing loudly when it breaks."""

import re
import subprocess
from pathlib import Path

_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                    r"unable to open|no such command|undefined parameter|could not find", re.I | re.M)


def ngspice(deck_path, log_path):
    """Run ngspice in batch mode in the deck's folder; raise if it fails or its log shows an error."""
    deck_path, log_path = Path(deck_path), Path(log_path)
    with log_path.open("w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=deck_path.parent,
                                stdout=log, stderr=subprocess.STDOUT)
    text = log_path.read_text(errors="replace")
    match = _ERROR.search(text)
    if result.returncode != 0 or match:
        reason = match.group(0).strip() if match else f"exit code {result.returncode}"
        raise RuntimeError(f"ngspice failed on {deck_path.name}: {reason} (see {log_path})")
    return text
