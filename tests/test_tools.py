import multiprocessing
import os
import signal
import sys
import time

import pytest

from rift import tools
from rift.tools import ToolError

BURN = "import time\nend = time.process_time() + 0.3\nwhile time.process_time() < end:\n    pass\n"


def test_logged_run_returns_the_child_cpu(tmp_path):
    seconds = tools.run_logged([sys.executable, "-c", BURN], tmp_path, tmp_path / "run.log")
    assert 0.25 < seconds < 5


def test_logged_run_keeps_stdout_then_stderr(tmp_path):
    script = "import sys\nprint('first')\nsys.stderr.write('second\\n')\nprint('third')\n"
    tools.run_logged([sys.executable, "-c", script], tmp_path, tmp_path / "run.log")
    assert (tmp_path / "run.log").read_text() == "first\nthird\nsecond\n"
    assert not (tmp_path / "run.log.err").exists()


def test_logged_run_that_fails_names_its_log(tmp_path):
    with pytest.raises(ToolError, match=r"exited with 3 in .*; see .*run.log"):
        tools.run_logged([sys.executable, "-c", "raise SystemExit(3)"], tmp_path, tmp_path / "run.log")


def test_logged_run_past_its_watchdog_fails(tmp_path):
    with pytest.raises(ToolError, match="timed out after 0.5 s"):
        tools.run_logged([sys.executable, "-c", "import time; time.sleep(30)"], tmp_path, tmp_path / "run.log",
                         timeout=0.5)


def test_missing_tool_fails(tmp_path):
    with pytest.raises(ToolError, match="nosuchtool not found on PATH"):
        tools.run_logged(["nosuchtool"], tmp_path, tmp_path / "run.log")


def sleeper(seconds):
    time.sleep(seconds)
    return seconds


def test_workers_are_ended_when_the_caller_stops():
    start = time.monotonic()
    with pytest.raises(RuntimeError, match="caller stops"):
        with tools.workers(2) as pool:
            futures = [pool.submit(sleeper, 60) for _ in range(4)]
            time.sleep(0.5)
            raise RuntimeError("caller stops")
    assert time.monotonic() - start < 30
    for _ in range(tools.STOP_POLLS):
        if not multiprocessing.active_children() and all(future.done() for future in futures):
            break
        time.sleep(tools.POLL_SECONDS)
    assert multiprocessing.active_children() == []
    # none ran to its end: each was cancelled or lost its worker
    assert not any(future.done() and not future.cancelled() and future.exception() is None for future in futures)


# a child of start_piped

def test_piped_child_that_ignores_its_closed_input_is_killed_and_reaped(tmp_path, monkeypatch):
    monkeypatch.setattr(tools, "STOP_POLLS", 3)
    # the child never reads its input, so closing it does not end the child
    process = tools.start_piped(["sh", "-c", "while :; do sleep 0.05; done"], tmp_path, timeout=60)
    assert process.pid in tools._running
    cpu = tools.finish_piped(process)
    assert cpu >= 0
    assert process.returncode == -signal.SIGKILL
    assert process.pid not in tools._running
    with pytest.raises(ChildProcessError):
        os.waitpid(process.pid, os.WNOHANG)


def test_piped_child_that_ends_with_its_input_keeps_its_status(tmp_path):
    process = tools.start_piped(["sh", "-c", "cat >/dev/null; exit 3"], tmp_path, timeout=60)
    tools.finish_piped(process)
    assert process.returncode == 3
