"""palet.charz.sim.run_deck: every ngspice of the project runs on one OpenMP thread
unless asked otherwise (two-thread decks on a busy machine ran 30 times slower)."""
import subprocess

import pytest

from palet.charz import sim


def _capture(monkeypatch):
    seen = {}

    def fake_run(cmd, cwd=None, env=None, **kw):
        seen["env"] = env
        seen["spiceinit"] = (cwd / ".spiceinit").read_text()
        return subprocess.CompletedProcess(cmd, 0, stdout="x = 1.0\n", stderr="")

    monkeypatch.setattr(sim.subprocess, "run", fake_run)
    return seen


def test_one_thread_by_default(monkeypatch):
    seen = _capture(monkeypatch)
    assert sim.run_deck("* t\n.end\n", ["x"]) == {"x": 1.0}
    assert seen["env"]["OMP_NUM_THREADS"] == "1"
    assert "set num_threads=1" in seen["spiceinit"]


def test_threads_asked_for_are_given(monkeypatch):
    seen = _capture(monkeypatch)
    sim.run_deck("* t\n.end\n", ["x"], threads=4)
    assert seen["env"]["OMP_NUM_THREADS"] == "4"
    assert "set num_threads=4" in seen["spiceinit"]


def test_zero_threads_is_refused(monkeypatch):
    _capture(monkeypatch)
    with pytest.raises(ValueError):
        sim.run_deck("* t\n.end\n", ["x"], threads=0)
