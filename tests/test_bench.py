import subprocess
import sys
import time

import pytest

from tunvik import bench
from tunvik.spice import SimulationError


def spin(seconds):
    end = time.process_time() + seconds
    while time.process_time() < end:
        pass


@pytest.fixture
def fake_benches(monkeypatch):
    module = type(sys)("fake_benches")

    def busy():
        spin(0.3)

    def child():
        subprocess.run([sys.executable, "-c", "import time\nend = time.process_time() + 0.6\n"
                        "while time.process_time() < end: pass"], check=True)

    def broken():
        raise SimulationError("no netlist")

    module.busy, module.child, module.broken = busy, child, broken
    monkeypatch.setitem(sys.modules, "fake_benches", module)
    monkeypatch.setattr(bench, "BENCHES", {name: ("fake_benches", name) for name in ("busy", "child", "broken")})


def cpu_line(text, name):
    lines = [line for line in text.splitlines() if line.startswith("bench %s: " % name)]
    assert len(lines) == 1, text
    return float(lines[0].split(": ")[1].split()[0])


def test_bench_prints_its_cpu(fake_benches, capsys):
    before = bench.cpu_seconds()
    assert bench.main(["bench", "busy"]) == 0
    printed = cpu_line(capsys.readouterr().out, "busy")
    assert printed - before == pytest.approx(0.3, abs=0.15)


def test_bench_counts_its_children(fake_benches, capsys):
    before = bench.cpu_seconds()
    assert bench.main(["bench", "child"]) == 0
    printed = cpu_line(capsys.readouterr().out, "child")
    assert printed - before == pytest.approx(0.6, abs=0.3)


def test_failed_bench_still_prints_its_cpu(fake_benches, capsys):
    assert bench.main(["bench", "broken"]) == 1
    captured = capsys.readouterr()
    assert "no netlist" in captured.err
    cpu_line(captured.out, "broken")


@pytest.mark.parametrize("argv", [["bench"], ["bench", "nobench"], ["bench", "busy", "extra"]])
def test_unknown_bench_fails(fake_benches, argv, capsys):
    assert bench.main(argv) == 2
    assert "usage" in capsys.readouterr().err
