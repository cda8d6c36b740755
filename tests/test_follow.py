import io
import os
import sys
import threading
import time
from pathlib import Path

import pytest

from tunvik import follow, spice

# A stand-in for signoff sim: it writes a bench log line by line under --out and exits with a given status
BENCH = """
import sys, time
from pathlib import Path
log = Path(sys.argv[1]) / "spec" / "lane" / "tt_wire_1.0" / "command.log"
log.parent.mkdir(parents=True, exist_ok=True)
with open(log, "w") as handle:
    for line in ["ngspice settle: started", "run settle: 76.5 CPU s for 1.92 ns", "eye_height_mv = 78.1",
                 "ngspice prbs: started"]:
        handle.write(line + "\\n")
        handle.flush()
        time.sleep(0.05)
    handle.write("bench lane: 9.0 CPU s")
sys.exit(int(sys.argv[2]))
"""


def stand_in(tmp_path, status):
    script = tmp_path / "bench.py"
    script.write_text(BENCH)
    return [sys.executable, str(script), str(tmp_path / "out"), str(status), "--out", str(tmp_path / "out")]


@pytest.mark.parametrize("status", [0, 3])
def test_follow_shows_the_log_and_keeps_the_status(tmp_path, status):
    shown = []
    assert follow.follow(stand_in(tmp_path, status), poll_seconds=0.02, show=shown.append) == status
    lines = [line.split(" ", 1)[1] for line in shown]
    # the figure and the unfinished last line are left out
    assert lines == ["lane/tt_wire_1.0 | ngspice settle: started",
                     "lane/tt_wire_1.0 | run settle: 76.5 CPU s for 1.92 ns",
                     "lane/tt_wire_1.0 | ngspice prbs: started"]
    assert all(time.strptime(line.split(" ", 1)[0], "%H:%M:%S") for line in shown)


def test_follow_skips_the_last_run_s_log(tmp_path):
    old = tmp_path / "out" / "spec" / "clock" / "ss" / "command.log"
    old.parent.mkdir(parents=True)
    old.write_text("seed  3 from an earlier run\n")
    os.utime(old, (time.time() - 3600, time.time() - 3600))
    shown = []
    follow.follow(stand_in(tmp_path, 0), poll_seconds=0.02, show=shown.append)
    assert not [line for line in shown if "earlier" in line]
    assert len(shown) == 3


def test_follow_needs_the_out_folder():
    assert follow.out_folder(["signoff", "sim", "c.toml", "lane", "--out", "build/sim/x"]) == Path("build/sim/x")
    assert follow.out_folder(["signoff", "sim", "--out=build/sim/y"]) == Path("build/sim/y")
    with pytest.raises(ValueError, match="--out"):
        follow.out_folder(["signoff", "sim", "c.toml", "lane"])
    with pytest.raises(ValueError, match="--out"):
        follow.out_folder(["signoff", "sim", "c.toml", "lane", "--out"])
    assert follow.main(["signoff", "sim", "c.toml", "lane"]) == 2


def test_follow_reports_a_command_that_does_not_start(tmp_path):
    assert follow.main([str(tmp_path / "nowhere"), "--out", str(tmp_path / "out")]) == 2


def test_ngspice_runs_announce_their_start_and_end(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    deck = tmp_path / "empty.sp"
    deck.write_text("* nothing to simulate\nR1 a 0 1\nV1 a 0 1\n.control\nop\n.endc\n.end\n")
    folder = tmp_path / "driver_op"
    folder.mkdir()
    spice.execute(deck, folder, "operating_point")
    lines = capsys.readouterr().err.splitlines()
    assert lines[0] == "ngspice driver_op: started"
    assert lines[1].startswith("ngspice driver_op: ended, ") and lines[1].endswith(" CPU s")


def test_run_names(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert spice.run_name(tmp_path / "pulse" / "pulse_main", "pulse") == "pulse/pulse_main"
    assert spice.run_name(tmp_path, "main_only") == "main_only"
    assert spice.run_name(tmp_path.parent / "elsewhere", "sweep") == "elsewhere/sweep"


def test_progress_lines_stay_whole_from_threads():
    stream = io.StringIO()
    workers = [threading.Thread(target=lambda index=index: [spice.progress("run %d: line %d" % (index, line), stream)
                                                             for line in range(200)]) for index in range(4)]
    for worker in workers:
        worker.start()
    for worker in workers:
        worker.join()
    lines = stream.getvalue().splitlines()
    assert len(lines) == 800
    assert all(line.startswith("run ") and line.count("run ") == 1 for line in lines)
