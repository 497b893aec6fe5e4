"""Batch ngspice runs of decks that a command bench writes."""

import subprocess
from pathlib import Path

FAILURE_MARKERS = ("Fatal", "Error", "aborted", "singular")


def run(folder, name, text, env=None):
    """Write NAME.sp in the folder, run it and return its log; a failed run raises RuntimeError."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True, env=env)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} (exit {result.returncode})")
    for marker in FAILURE_MARKERS:
        if marker in log:
            raise RuntimeError(f"{name}: '{marker}' in the ngspice log")
    return log
