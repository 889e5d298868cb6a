# ------------------------------------------------------------------------------
# run.py  Run folders, ngspice batch runs and wrdata reading
# ------------------------------------------------------------------------------
import hashlib
import io
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import numpy as np

from ..measure import MeasureError
from . import cache

DECKS = Path(__file__).parent / "decks"
POINTS_PER_SCRIPT = 48
RERUN_STOP_FACTOR = 2.0

# ngspice exits with 0 after an analysis aborts inside a control loop, so
# the log decides whether a script ran.
LOG_FAILURE = re.compile(r"error|aborted|too small|singular", re.IGNORECASE)


class RunError(Exception):
    """A failed ngspice run or an unreadable result; the command exits with 1."""


def template(name):
    return (DECKS / name).read_text()


@dataclass
class Point:
    header: str                          # deck text up to the control block
    body: str                            # control stanza, with {index} and {file} left open
    vectors: list                        # wrdata vector names, in order
    roles: dict                          # role -> vector name, handed to the reducer
    reducer: Callable                    # columns -> compact record
    reduction: str                       # digest of the reducer's code and settings
    label: str = ""
    key: str = field(default="", init=False)


def read_wrdata(path, index, vectors):
    """Columns of one wrdata file, checked for its point index."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path.name} was not written")
    text = path.read_text()
    header, _, body = text.partition("\n")
    names = header.split()
    if not body.strip():
        raise MeasureError(f"{path.name} holds no data")
    if not text.endswith("\n"):
        raise MeasureError(f"{path.name} is truncated")
    try:
        data = np.loadtxt(io.StringIO(body), ndmin=2)
    except ValueError:
        raise MeasureError(f"{path.name} has an unreadable line") from None
    if data.shape[1] != len(names):
        raise MeasureError(f"{path.name} is truncated")
    columns = {name: data[:, number] for number, name in enumerate(names)}
    if "point" not in columns or not np.all(columns["point"] == index):
        raise MeasureError(f"{path.name} does not carry point {index}")
    missing = [name for name in vectors if name not in columns]
    if missing:
        raise MeasureError(f"{path.name} lacks {', '.join(missing)}")
    if "time" in names and names[0] != "time":
        raise MeasureError(f"{path.name} has no time scale first")
    return columns


class Engine:
    """Runs points through ngspice control scripts, one corner and shard a script."""

    def __init__(self, kit, build="build", jobs=1, use_cache=True, keep_waves=False, label="runs"):
        self.kit = kit
        self.build = Path(build)
        self.jobs = max(1, int(jobs))
        self.keep_waves = keep_waves
        self.label = label
        self.store = cache.Store(self.build / "cache", enabled=use_cache)
        self.env = kit.environment()
        self._environments = {}
        self._slots = threading.Semaphore(self.jobs)
        self._lock = threading.Lock()
        self.scripts_total = 0
        self.scripts_done = 0
        self.simulated = 0
        self.cached = 0

    # keys
    def _environment(self, header):
        with self._lock:
            if header not in self._environments:
                self._environments[header] = cache.environment_digest(header, self.kit.spiceinit, self.env)
            return self._environments[header]

    def key(self, point):
        return cache.point_key(point.header, point.body, self._environment(point.header), point.reduction)

    # running
    def run(self, points):
        """Records for every point, in order; a failed point raises RunError."""
        records = [None] * len(points)
        todo = []
        for number, point in enumerate(points):
            point.key = self.key(point)
            record = self.store.get(point.key)
            if record is None:
                todo.append(number)
            else:
                records[number] = record
                self.cached += 1

        scripts = self._scripts([points[number] for number in todo], todo)
        failures = []
        with self._lock:
            self.scripts_total += len(scripts)

        def work(script):
            try:
                results = self._run_script(*script)
            except RunError as error:
                results = []
                with self._lock:
                    failures.append(str(error))
            with self._lock:
                for number, record in results:
                    records[number] = record
                self.scripts_done += 1
                sys.stderr.write(f"\r{self.label}: {self.scripts_done}/{self.scripts_total} scripts")
                sys.stderr.flush()

        # Several cells may call run at once; the slots keep ngspice processes at jobs.
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            list(pool.map(work, scripts))
        if failures:
            raise RunError("; ".join(sorted(failures)))
        return records

    def _scripts(self, points, numbers):
        by_header = {}
        for point, number in zip(points, numbers):
            by_header.setdefault(point.header, []).append((number, point))
        scripts = []
        for header, members in by_header.items():
            for start in range(0, len(members), POINTS_PER_SCRIPT):
                scripts.append((header, members[start:start + POINTS_PER_SCRIPT]))
        return scripts

    def finish(self):
        if self.scripts_total:
            sys.stderr.write("\n")
            sys.stderr.flush()

    def _run_script(self, header, members):
        stanzas = []
        for index, (number, point) in enumerate(members):
            stanzas.append(point.body.format(index=index, file=f"p{index:05d}.dat"))
        control = template("control.sp").format(points="\n".join(stanzas))
        deck = header.rstrip() + "\n" + control
        name = hashlib.sha256(deck.encode()).hexdigest()[:16]
        folder = self.build / "runs" / self.label / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        shutil.copyfile(self.kit.spiceinit, folder / ".spiceinit")
        (folder / "deck.sp").write_text(deck)
        log_path = folder / "ngspice.log"
        with self._slots, open(log_path, "w") as log:
            code = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=self.env,
                                  stdout=log, stderr=subprocess.STDOUT, check=False).returncode
        deck_name = folder / "deck.sp"
        if code != 0:
            raise RunError(f"{deck_name}: ngspice exited with {code}")
        for line in log_path.read_text(errors="replace").splitlines():
            if LOG_FAILURE.search(line):
                raise RunError(f"{deck_name}: {line.strip()}")

        results = []
        for index, (number, point) in enumerate(members):
            wave = folder / f"p{index:05d}.dat"
            try:
                columns = read_wrdata(wave, index, point.vectors)
                record = point.reducer({role: columns[name] for role, name in point.roles.items()})
            except MeasureError as error:
                raise RunError(f"{deck_name}: point {index} ({point.label}): {error}") from None
            self.store.put(point.key, record)
            results.append((number, record))
            if not self.keep_waves:
                wave.unlink()
        with self._lock:
            self.simulated += len(results)
        return results
