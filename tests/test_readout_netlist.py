import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from carmine import readout_netlist  # noqa: E402


def test_committed_netlist_is_the_generators():
    assert (ROOT / readout_netlist.OUTPUT).read_text() == readout_netlist.netlist()


def test_every_column_on_its_own_inputs_and_select():
    text = readout_netlist.netlist()
    holds = [line for line in text.splitlines() if line.startswith("xh")]
    assert len(holds) == readout_netlist.CHANNELS
    for column, line in enumerate(holds):
        words = line.split()
        assert words[1:3] == [f"outp{column}", f"outn{column}"]
        assert words[7] == f"sel{column}"
        assert words[-1] == "column_hold"


def test_ports_listed_once():
    text = readout_netlist.netlist(4)
    header = []
    for line in text.splitlines():
        if line.startswith(".subckt"):
            header = line.split()[2:]
        elif header and line.startswith("+"):
            header += line.split()[1:]
        elif header:
            break
    assert len(header) == len(set(header))
    assert header[:2] == ["vdd", "vss"]
    assert header[10:14] == ["outp0", "outn0", "outp1", "outn1"]
