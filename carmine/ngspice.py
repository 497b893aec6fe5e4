"""Batch ngspice runs of decks that a command bench writes."""

import subprocess
from pathlib import Path

FAILURE_MARKERS = ("Fatal", "Error", "aborted", "singular")


class Run:
    """One ngspice run in the background, writing NAME.sp and NAME.log in a folder."""

    def __init__(self, folder, name, text, env=None):
        self.folder, self.name = Path(folder), name
        (self.folder / f"{name}.sp").write_text(text)
        self.log_path = self.folder / f"{name}.log"
        with open(self.log_path, "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log,
                                            stderr=subprocess.STDOUT, env=env)

    def finish(self):
        """Wait for the run and return its log; a failed run raises RuntimeError."""
        status = self.process.wait()
        log = self.log_path.read_text(errors="replace")
        if status != 0:
            raise RuntimeError(f"ngspice failed on {self.name} (exit {status})")
        for marker in FAILURE_MARKERS:
            if marker in log:
                raise RuntimeError(f"{self.name}: '{marker}' in the ngspice log")
        return log

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


def run(folder, name, text, env=None):
    """Write NAME.sp in the folder, run it and return its log; a failed run raises RuntimeError."""
    return Run(folder, name, text, env).finish()
