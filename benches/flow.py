import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "carmine_sequencer"
PLATFORM = "sky130hd"
CORNERS = ("slow_cold", "slow_hot", "fast_cold", "fast_hot")
THREADS = 2

# Extraction of each view: max RC at the slow libraries for setup, min RC at the fast ones for hold
PARASITICS = {"slow_cold": "max", "slow_hot": "max", "fast_cold": "min", "fast_hot": "min"}
RCX_RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{}.calibre"

# Design rule checks of the timing views, counted over all four
ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")

# A stage that runs this long has hung. The longest is KLayout's DRC with the front-end rules on one thread,
# which took 833 s on an idle machine.
HANG_SECONDS = 2400

# KLAYOUT DECK EDITS
DECK_THREADS = re.compile(r"^threads\(\d+\)$", re.MULTILINE)
DECK_FRONT_END = re.compile(r"^FEOL\s*=\s*false\b", re.MULTILINE)

ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
RESULT = re.compile(r"^result (\S+)(?: (\S+))? (\S+)$")


class FlowError(Exception):
    pass


# REPORT PARSING
def route_drc_count(report_text, log_text):
    """Violations left by the detailed router, counted in its report and in its log."""
    listed = len(re.findall(r"^violation type:", report_text, re.MULTILINE))
    if report_text.strip() and not listed:
        raise FlowError("the detailed router's DRC report has text but no violation in a known form")
    counts = [line for line in log_text.splitlines() if "DRT-0199" in line]
    if not counts:
        raise FlowError("the detailed routing log has no violation count")
    match = ROUTE_VIOLATIONS.search(counts[-1])
    if not match:
        raise FlowError(f"the last violation count of the detailed router is unreadable: {counts[-1]!r}")
    logged = int(match.group(1))
    if logged != listed:
        raise FlowError(f"the detailed router logged {logged} violations and reported {listed}")
    return listed


def klayout_drc_count(lyrdb_text):
    try:
        database = ElementTree.fromstring(lyrdb_text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the KLayout DRC report is not readable XML: {error}") from None
    if database.tag != "report-database":
        raise FlowError("the KLayout DRC report is not a report database")
    rules = database.findall("./categories/category")
    items = database.find("items")
    if not rules or items is None:
        raise FlowError("the KLayout DRC report lists no rules or no item section")
    return len(items.findall("item"))


def final_results(text):
    """Routing state, slacks by corner, electrical and antenna counts from the checks on the routed design."""
    found = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            name, corner, value = match.groups()
            if (name, corner) in found:
                where = f" at {corner}" if corner else ""
                raise FlowError(f"the final checks printed {name}{where} twice")
            found[(name, corner)] = value

    def word(name, corner=None):
        if (name, corner) not in found:
            where = f" at {corner}" if corner else ""
            raise FlowError(f"the final checks printed no {name}{where}")
        return found[(name, corner)]

    def number(name, corner=None):
        value = word(name, corner)
        try:
            number = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise FlowError(f"{name} is not finite: {value!r}")
        return number

    def count(name):
        value = number(name)
        if value < 0 or value != int(value):
            raise FlowError(f"the {name} count is not a count: {value}")
        return int(value)

    if number("routed") != 1:
        raise FlowError("the final design has unrouted nets")
    if number("constrained") != 1:
        raise FlowError("check_setup found unconstrained or unclocked paths")
    slacks = {}
    for corner in CORNERS:
        extraction = word("parasitics", corner)
        if extraction != PARASITICS[corner]:
            raise FlowError(f"{corner} was timed on {extraction} RC, not {PARASITICS[corner]} RC")
        for kind in ("setup_slack_ns", "hold_slack_ns"):
            value = number(kind, corner)
            # OpenSTA answers 1e30 where no path is timed
            if abs(value) > 1e6:
                raise FlowError(f"{kind} at {corner} is {value:g}: no path was timed")
            slacks[(kind, corner)] = value
    counts = {}
    for name in ELECTRICAL:
        # OpenSTA answers 1e30 where no limit is set, and then counts nothing
        limit = number(f"{name}_limit")
        if not 0 < limit < 1e6:
            raise FlowError(f"{name} has no limit to count against ({limit:g})")
        counts[name] = count(name)
    counts["antenna"] = count("antenna")
    return slacks, counts


def figure_lines(route_drc, drc, slacks, counts):
    """The printed figures: every violation count, their sum, and the slacks."""
    lines = [f"violations = {route_drc + drc + sum(counts.values())}", f"route_drc = {route_drc}", f"drc = {drc}"]
    lines += [f"{name} = {value}" for name, value in counts.items()]
    for kind in ("setup_slack_ns", "hold_slack_ns"):
        lines.append(f"{kind} = {min(slacks[(kind, corner)] for corner in CORNERS):.4f}")
    for (kind, corner), value in sorted(slacks.items()):
        lines.append(f"{kind.replace('_ns', '')}_{corner}_ns = {value:.4f}")
    return lines


def read(path, what):
    if not path.is_file():
        raise FlowError(f"{what} is missing: {path}")
    return path.read_text(errors="replace")


# TOOL RUNS
def run(command, log, environment, cwd=None):
    started = time.monotonic()
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT,
                                   env=environment, cwd=cwd, start_new_session=True)
        try:
            code = process.wait(timeout=HANG_SECONDS)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} hung for {HANG_SECONDS} s, see {log}") from None
    print(f"flow: {' '.join(command[:3])} ... took {time.monotonic() - started:.0f} s",
          file=sys.stderr)
    if code != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {code}, see {log}")


def main():
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow scripts")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")

    output = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = output / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    stock_deck = Path(flow_home, "platforms", PLATFORM, "drc", f"{PLATFORM}.lydrc")
    # The stock deck runs on four threads and leaves its front-end rules out; the copy runs on one
    # thread with every rule.
    deck_text, replaced = DECK_THREADS.subn("threads(1)", read(stock_deck, "the KLayout DRC deck"))
    if replaced != 1:
        raise FlowError(f"the KLayout DRC deck sets its threads {replaced} times, not once")
    deck_text, replaced = DECK_FRONT_END.subn("FEOL = true", deck_text)
    if replaced != 1:
        raise FlowError(f"the KLayout DRC deck turns its front-end rules off {replaced} times, not once")
    deck = work / f"{PLATFORM}.lydrc"
    deck.write_text(deck_text)

    environment = dict(os.environ, NUM_CORES=str(THREADS))
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
            f"NUM_CORES={THREADS}"]
    run(make + ["finish"], output / "flow.log", environment)
    run(make + [f"KLAYOUT_DRC_FILE={deck}", "drc"], output / "drc.log", environment)

    results = work / "results" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    if not (results / "6_final.odb").is_file():
        raise FlowError("the flow wrote no 6_final.odb")
    rules = {rc: Path(os.environ["PDK_ROOT"], RCX_RULES.format(rc)) for rc in ("min", "max")}
    for rc, path in rules.items():
        if not path.is_file():
            raise FlowError(f"the {rc} RC extraction rules are missing: {path}")
    checks_environment = dict(environment,
                              FINAL_ODB=str(results / "6_final.odb"),
                              RCX_RULES_MIN=str(rules["min"]),
                              RCX_RULES_MAX=str(rules["max"]),
                              PARASITICS_DIR=str(output),
                              SEQUENCER_SDC=str(FLOW / "constraint.sdc"),
                              ANTENNA_REPORT=str(output / "antenna.rpt"))
    run(["openroad", "-exit", "-no_init", "-threads", str(THREADS), str(FLOW / "final_checks.tcl")],
        output / "checks.log", checks_environment, cwd=output)

    route_drc = route_drc_count(read(reports / "5_route_drc.rpt", "the detailed router's DRC report"),
                                read(logs / "5_2_route.log", "the detailed routing log"))
    drc = klayout_drc_count(read(reports / "6_drc.lyrdb", "the KLayout DRC report"))
    slacks, counts = final_results(read(output / "checks.log", "the final checks' log"))

    print("\n".join(figure_lines(route_drc, drc, slacks, counts)))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
