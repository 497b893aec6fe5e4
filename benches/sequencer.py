import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

RTL = "rtl/carmine_sequencer.sv"
WRAPPER = "benches/sequencer_cosim.sv"
DATASHEET = "doc/datasheet.md"
WRAPPER_NETLIST = "benches/common/sequencer.sp"

# Testbench source, its top module and the counts it prints
BENCHES = (
    ("benches/sequencer_check.sv", "sequencer_check", ("failures", "phase pairs")),
    ("benches/sequencer_reset.sv", "sequencer_reset", ("failures", "unknowns")),
)

# A hung simulation must fail rather than stall the sign-off run; both benches take about a second.
RUN_TIMEOUT_S = 600

# vvp prints these for a failed $error, $fatal or assertion, and for runtime faults.
ERROR_LINE = re.compile(r"^\s*(ERROR|FATAL|Error|VVP error|vvp error)\b|Assertion failed", re.MULTILINE)

PHASES = ("rst", "samp", "pre", "rd_b", "wr_r", "wr_s", "rd_r", "rd_s", "rd", "ph1e", "ph1", "ph2")

# DATASHEET TABLE
TIMING_HEADING = "## Timing"
PAIRS_HEADER = ("First phase", "Second phase", "Hazard of an overlap")

# WRAPPER NETLIST
# Bridge nodes of the d_cosim instance and the ports they stand for
WRAPPER_INPUTS = {"d_clk_run": "clk_run", "d_rst_n": "rst_n", "d_gc0": "gain_code[0]", "d_gc1": "gain_code[1]"}
COLUMNS = 64
WRAPPER_OUTPUTS = dict(
    {f"d_{phase}": phase for phase in PHASES},
    d_g0="gain[0]", d_g1="gain[1]", d_g2="gain[2]", d_g3="gain[3]", d_ls="line_start",
    d_hold="hold", d_hold_e="hold_e", d_ro_read="ro_read", d_ro_valid="ro_valid",
    **{f"d_sel{column}": f"sel[{column}]" for column in range(COLUMNS)},
)
COSIM_MODEL = re.compile(r"^\.model\s+(\S+)\s+d_cosim\b", re.MULTILINE | re.IGNORECASE)
COSIM_INSTANCE = re.compile(r"^(a\S*)\s*\[([^\]]*)\]\s*\[([^\]]*)\]\s*(\S+)\s*$", re.IGNORECASE)


class BenchError(Exception):
    pass


# LOG PARSING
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


# PHASE PAIRS
def table_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise BenchError(f"not a table row: {line!r}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def phase_pairs(datasheet_text):
    """Pairs of phases that must not overlap, from the table in the datasheet's timing section."""
    lines = datasheet_text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == TIMING_HEADING]
    if len(starts) != 1:
        raise BenchError(f"the datasheet has {len(starts)} '{TIMING_HEADING}' sections, not one")
    section = []
    for line in lines[starts[0] + 1:]:
        if line.startswith("## "):
            break
        section.append(line.strip())

    headers = [index for index, line in enumerate(section)
               if line.startswith("|") and table_cells(line) == list(PAIRS_HEADER)]
    if len(headers) != 1:
        raise BenchError(f"the timing section has {len(headers)} tables of phase pairs, not one")
    rows = section[headers[0] + 1:]
    if not rows or not re.fullmatch(r"\|(\s*:?-+:?\s*\|){3}", rows[0]):
        raise BenchError("the table of phase pairs has no separator line under its header")

    pairs = []
    seen = set()
    for line in rows[1:]:
        if not line.startswith("|"):
            break
        cells = table_cells(line)
        if len(cells) != len(PAIRS_HEADER):
            raise BenchError(f"phase pair row with {len(cells)} cells: {line!r}")
        first, second, hazard = cells
        for phase in (first, second):
            if phase not in PHASES:
                raise BenchError(f"unknown phase {phase!r} in the row {line!r}")
        if first == second:
            raise BenchError(f"a phase paired with itself: {line!r}")
        if not hazard:
            raise BenchError(f"phase pair without its hazard: {line!r}")
        key = frozenset((first, second))
        if key in seen:
            raise BenchError(f"phase pair listed twice: {first} and {second}")
        seen.add(key)
        pairs.append((first, second))
    if not pairs:
        raise BenchError("the table of phase pairs has no rows")
    return pairs


def pairs_include(pairs):
    calls = "".join(f"    check_gap({first.upper()}, {second.upper()});\n" for first, second in pairs)
    return f"  task automatic check_pairs();\n{calls}  endtask\n"


# WRAPPER ORDER
def join_continuations(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def port_list(nodes, names, what):
    ports = []
    for node in nodes.split():
        if node not in names:
            raise BenchError(f"unknown {what} node {node!r} on the d_cosim instance")
        ports.append(names[node])
    if sorted(ports) != sorted(names.values()):
        raise BenchError(f"the d_cosim instance's {what} vector is not the {len(names)} ports once each")
    return ports


def wrapper_vectors(netlist_text):
    """Ports in the d_cosim instance's input and output vectors, most significant bit first."""
    models = COSIM_MODEL.findall(netlist_text)
    if len(models) != 1:
        raise BenchError(f"the wrapper netlist has {len(models)} d_cosim models, not one")
    instances = [match for match in map(COSIM_INSTANCE.match, join_continuations(netlist_text))
                 if match and match.group(4) == models[0]]
    if len(instances) != 1:
        raise BenchError(f"the wrapper netlist has {len(instances)} instances of {models[0]}, not one")
    _, inputs, outputs, _ = instances[0].groups()
    return port_list(inputs, WRAPPER_INPUTS, "input"), port_list(outputs, WRAPPER_OUTPUTS, "output")


def vectors_include(inputs, outputs):
    return (f"  assign wrapper_in = {{{', '.join(inputs)}}};\n"
            f"  assign wrapper_expected = {{{', '.join(outputs)}}};\n")


# SIMULATION
def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{what} cannot be read: {error}") from error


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


def run_bench(source, top, names, folder):
    program = folder / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-I", str(folder), "-I", "benches", "-s", top, "-o", str(program),
         RTL, WRAPPER, source], folder / f"{top}.compile.log")
    log = run(["vvp", "-n", str(program)], folder / f"{top}.log")
    try:
        return {name: check_log(log, name) for name in names}
    except BenchError as error:
        raise BenchError(f"{top}: {error}") from error


def prepare(folder, datasheet, netlist):
    pairs = phase_pairs(read(datasheet, "the datasheet"))
    inputs, outputs = wrapper_vectors(read(netlist, "the wrapper netlist"))
    (folder / "sequencer_pairs.svh").write_text(pairs_include(pairs))
    (folder / "sequencer_vectors.svh").write_text(vectors_include(inputs, outputs))
    return pairs


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--datasheet", default=DATASHEET)
    parser.add_argument("--wrapper-netlist", default=WRAPPER_NETLIST)
    options = parser.parse_args(arguments)

    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/seq")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        pairs = prepare(folder, options.datasheet, options.wrapper_netlist)
    except BenchError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    counts = {}
    for source, top, names in BENCHES:
        try:
            counts[top] = run_bench(source, top, names, folder)
        except BenchError as error:
            print(f"sequencer: {error}", file=sys.stderr)
    broken = len(counts) != len(BENCHES)

    # The table must reach the testbench whole: it reports the pairs that it checked.
    check = counts.get("sequencer_check")
    if check and check["phase pairs"] != len(pairs):
        print(f"sequencer: the testbench checked {check['phase pairs']} phase pairs, "
              f"the datasheet lists {len(pairs)}", file=sys.stderr)
        broken = True

    if not broken:
        print(f"failures = {sum(bench['failures'] for bench in counts.values())}")
    if "sequencer_reset" in counts:
        print(f"unknowns = {counts['sequencer_reset']['unknowns']}")
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
