import os
import re
import subprocess
import sys
from pathlib import Path

RTL = "rtl/carmine_sequencer.sv"

# Figure, testbench source and its top module
BENCHES = (
    ("failures", "benches/sequencer_check.sv", "sequencer_check"),
    ("unknowns", "benches/sequencer_reset.sv", "sequencer_reset"),
)

# A hung simulation must fail rather than stall the sign-off run; both benches take about a second.
RUN_TIMEOUT_S = 600

# vvp prints these for a failed $error, $fatal or assertion, and for runtime faults.
ERROR_LINE = re.compile(r"^\s*(ERROR|FATAL|Error|VVP error|vvp error)\b|Assertion failed", re.MULTILINE)


class BenchError(Exception):
    pass


def read_count(log, name):
    """The count printed as 'name = N', which must appear exactly once."""
    pattern = re.compile(rf"^{re.escape(name)}\s*=(.*)$", re.MULTILINE)
    values = [match.group(1).strip() for match in pattern.finditer(log)]
    if not values:
        raise BenchError(f"no '{name} = N' line in the log")
    if len(values) > 1:
        raise BenchError(f"'{name}' printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def check_log(log, name):
    error = ERROR_LINE.search(log)
    if error:
        line = log[error.start():].splitlines()[0].strip()
        raise BenchError(f"the simulation reported an error: {line}")
    return read_count(log, name)


def run(command, log_path):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_TIMEOUT_S)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{' '.join(command)} ran out of time") from error
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}, see {log_path}")
    return log


def run_bench(name, source, top, folder):
    program = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-I", "benches", "-s", top, "-o", str(program), RTL, source],
        folder / f"{top}.compile.log")
    log = run(["vvp", "-n", str(program)], folder / f"{top}.log")
    try:
        return check_log(log, name)
    except BenchError as error:
        raise BenchError(f"{top}: {error}") from error


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/seq")
    folder.mkdir(parents=True, exist_ok=True)

    broken = False
    for name, source, top in BENCHES:
        try:
            count = run_bench(name, source, top, folder)
        except BenchError as error:
            print(f"sequencer: {error}", file=sys.stderr)
            broken = True
            continue
        print(f"{name} = {count}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
