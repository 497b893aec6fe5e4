import os
import stat

import pytest

from carmine import ngspice


def fake_ngspice(folder, text, status=0):
    """An ngspice stand-in on PATH that prints a fixed log and exits with a status."""
    tool = folder / "bin" / "ngspice"
    tool.parent.mkdir()
    tool.write_text(f"#!/bin/sh\ncat <<'LOG'\n{text}\nLOG\nexit {status}\n")
    tool.chmod(tool.stat().st_mode | stat.S_IEXEC)
    return {**os.environ, "PATH": f"{tool.parent}:{os.environ['PATH']}"}


def test_log_of_a_good_run(tmp_path):
    env = fake_ngspice(tmp_path, "gain = 0.99")
    log = ngspice.run(tmp_path, "deck", "title\n.end\n", env=env)
    assert "gain = 0.99" in log
    assert (tmp_path / "deck.sp").read_text().startswith("title")
    assert (tmp_path / "deck.log").read_text() == log


@pytest.mark.parametrize("text, status", [("gain = 0.99", 1), ("Error: unknown subckt", 0),
                                          ("doAnalyses: TRAN:  Timestep too small; aborted", 0)])
def test_failed_run_raises(tmp_path, text, status):
    env = fake_ngspice(tmp_path, text, status)
    with pytest.raises(RuntimeError):
        ngspice.run(tmp_path, "deck", "title\n.end\n", env=env)
