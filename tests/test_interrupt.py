# ------------------------------------------------------------------------------
# test_interrupt.py  Signals and a build folder in use
# ------------------------------------------------------------------------------
import os
import signal
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from isowave import cli
from isowave.spice.run import Interrupted

REPOSITORY = Path(__file__).resolve().parents[1]
LIMITS = REPOSITORY / "signoff" / "isowave.limits.toml"
START_LIMIT = 600                # polls of 0.1 s for the first ngspice process
END_LIMIT = 30                   # seconds for the command to end after the signal
WORKER_LIMIT = 20                # seconds a stand-in worker waits for its stop


def ngspice_children(pid):
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        name = stat[stat.index("(") + 1: stat.rindex(")")]
        parent = int(stat[stat.rindex(")") + 2:].split()[1])
        if parent == pid and name == "ngspice":
            found.append(int(entry.name))
    return found


def alive(pid):
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return stat[stat.rindex(")") + 2] != "Z"


def start(tmp_path, build, output):
    cells = tmp_path / "cells.txt"
    cells.write_text("sg13g2_inv_2\n")
    env = dict(os.environ, PDK="ihp-sg13g2")
    command = [sys.executable, "-m", "isowave", "ecsm", str(cells), "--corner", "hot125", "-o", str(output),
               "--build", str(build), "--limits", str(LIMITS), "--jobs", "2", "--no-cache"]
    process = subprocess.Popen(command, cwd=REPOSITORY, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                               text=True, start_new_session=True)
    for _ in range(START_LIMIT):
        children = ngspice_children(process.pid)
        if children:
            return process, children
        if process.poll() is not None:
            break
        time.sleep(0.1)
    os.killpg(process.pid, signal.SIGKILL)
    raise AssertionError(f"no ngspice process started: {process.communicate()[1][-500:]}")


def end(process):
    try:
        return process.communicate(timeout=END_LIMIT)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        output = process.communicate()
        raise AssertionError(f"still running {END_LIMIT} s after the signal: {output[1][-500:]}")


# ------------------------------------------------------------------------------
# Signals
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
@pytest.mark.parametrize("number, code", [(signal.SIGINT, 130), (signal.SIGTERM, 143)])
def test_signal_ends_ngspice_and_keeps_outputs(tmp_path, number, code):
    build, output = tmp_path / "build", tmp_path / "lib"
    previous = {output / "isowave_sg13g2_hot125.lib": "library (previous) { }\n",
                build / "reports" / "ecsm" / "hot125" / "summary.md": "| previous |\n"}
    for path, text in previous.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)

    process, children = start(tmp_path, build, output)
    os.kill(process.pid, number)
    _, error = end(process)

    assert process.returncode == code, error[-800:]
    assert "Traceback" not in error
    stop_lines = [line for line in error.splitlines() if "stopped by" in line]
    assert stop_lines == [f"isowave ecsm: stopped by {signal.Signals(number).name}; its ngspice runs were "
                          f"ended and earlier outputs left as they were"]
    assert error.splitlines()[-1] == stop_lines[0]
    assert not [child for child in children if alive(child)]
    for path, text in previous.items():
        assert path.read_text() == text
    assert not list(output.glob(".*"))


class StoppableEngine:
    """Engine stand-in whose stop is seen by the characterising thread."""

    def __init__(self, *arguments, **options):
        self.stopped = threading.Event()
        self.stopping = False
        self.simulated = self.cached = 0

    def stop(self):
        self.stopping = True
        self.stopped.set()

    def finish(self):
        pass


def test_signal_taken_by_a_worker_thread_stops_the_command(tmp_path, monkeypatch, capsys):
    # The kernel may hand a process signal to any thread, and Python runs the
    # handler in the main thread only, so the main thread must wake to see it.
    started, workers = threading.Event(), []

    def characterise(engine, kit, corner, cell):
        workers.append(threading.get_ident())
        started.set()
        if not engine.stopped.wait(WORKER_LIMIT):
            raise RuntimeError("the command never stopped its engine")
        raise Interrupted()

    def send():
        started.wait(WORKER_LIMIT)
        signal.pthread_kill(workers[0], signal.SIGINT)

    monkeypatch.setattr(cli, "Engine", StoppableEngine)
    monkeypatch.setattr(cli.ecsm, "characterise", characterise)
    cells = tmp_path / "cells.txt"
    cells.write_text("sg13g2_inv_2\n")
    sender = threading.Thread(target=send)
    sender.start()
    begun = time.monotonic()
    result = cli.main(["ecsm", str(cells), "--corner", "hot125", "-o", str(tmp_path / "lib"),
                       "--build", str(tmp_path / "build"), "--limits", str(LIMITS)])
    waited = time.monotonic() - begun
    sender.join()
    assert result == 130
    assert "stopped by SIGINT" in capsys.readouterr().err
    assert waited < WORKER_LIMIT / 2


# ------------------------------------------------------------------------------
# Build folder in use
# ------------------------------------------------------------------------------

@pytest.mark.ngspice
def test_second_run_on_a_busy_build_folder_is_refused(tmp_path, capsys, monkeypatch):
    build = tmp_path / "build"
    first, _ = start(tmp_path, build, tmp_path / "lib_first")
    try:
        def refuse(*arguments, **options):
            raise AssertionError("ngspice engine started")
        monkeypatch.setattr(cli, "Engine", refuse)
        cells = tmp_path / "cells_second.txt"
        cells.write_text("sg13g2_inv_2\n")
        result = cli.main(["ecsm", str(cells), "--corner", "hot125", "-o", str(tmp_path / "lib_second"),
                           "--build", str(build), "--limits", str(LIMITS)])
        said = capsys.readouterr()
        assert result == 2
        assert said.err == f"isowave ecsm: build folder {build} is in use by process {first.pid}\n"
        assert not (tmp_path / "lib_second").exists()
        assert first.poll() is None
    finally:
        os.kill(first.pid, signal.SIGTERM)
        end(first)
    assert first.returncode == 143


def test_lock_is_free_after_a_run(tmp_path):
    with cli.BuildLock(tmp_path):
        assert (tmp_path / cli.BuildLock.NAME).read_text() == f"{os.getpid()}\n"
    with cli.BuildLock(tmp_path):
        pass


def test_lock_held_in_this_process_refuses_a_second_holder(tmp_path):
    with cli.BuildLock(tmp_path):
        with pytest.raises(cli.InputError, match=f"in use by process {os.getpid()}"):
            with cli.BuildLock(tmp_path):
                pass
