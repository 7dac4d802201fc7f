"""ngspice runs: one session per deck, a pool of run folders, and a cache keyed by deck."""

import hashlib
import json
import math
import multiprocessing
import os
import queue
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined
from tqdm import tqdm

# Bump when parsing or the meaning of a measurement changes, so cached results go stale.
MEASURE_VERSION = "ogive-measure-2"

DECKS = Path(__file__).parent / "decks"

_templates = Environment(loader=FileSystemLoader(str(DECKS)), undefined=StrictUndefined,
                         trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True)


class SpiceError(Exception):
    pass


class WindowError(SpiceError):
    """A crossing or a settled level was not reached inside the transient window."""


class ConvergenceError(SpiceError):
    """ngspice aborted a transient (timestep too small and the like)."""


def render(template, **values):
    return _templates.get_template(template).render(**values)


@dataclass
class Job:
    """One deck, with the decks tried once each when a run fails in a known way.

    longer has windows four times longer, for a crossing or a settled level that was not
    reached. fallback uses the other integration method, for an aborted transient.
    """

    name: str
    deck: str
    expected: dict
    longer: str = None
    fallback: str = None
    tags: dict = field(default_factory=dict)


_banner = None


def banner():
    global _banner
    if _banner is None:
        if shutil.which("ngspice") is None:
            raise SpiceError("ngspice is not on PATH")
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
        if done.returncode != 0 or "ngspice" not in done.stdout:
            raise SpiceError(f"ngspice -v failed: {done.stdout}{done.stderr}")
        _banner = "\n".join(line for line in done.stdout.splitlines() if "ngspice" in line.lower())
    return _banner


def cache_key(deck, fingerprint, expected=None):
    digest = hashlib.sha256()
    checks = json.dumps(sorted((expected or {}).items()), default=list)
    for part in (deck, fingerprint, banner(), MEASURE_VERSION, checks):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


ERROR_LINE = re.compile(r"^\s*(error|fatal|.*\berror\s*:)", re.I)
FAILED_MEAS = re.compile(r"^\s*meas\w*\s+\w+\s+(\w+)\b.*\bfailed!?", re.I)
VALUE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")
ABORTED = re.compile(r"timestep too small|simulation\(s\) aborted|singular matrix|"
                     r"gmin stepping failed|source stepping failed", re.I)


START = "start"


def parse_log(text, expected, name="deck"):
    """Measurements by name.

    Each expected entry is None, (target, tolerance) for a level the window must reach, or
    (target, tolerance, START) for the level at time zero. A missed start level is no window
    miss, so it is not retried with a longer window.
    """
    failed = [match.group(1) for match in map(FAILED_MEAS.match, text.splitlines()) if match]
    # a failed meas prints "Error: measure ..." before its "failed" line
    errors = [line.strip() for line in text.splitlines()
              if ERROR_LINE.match(line) and not re.match(r"\s*error:\s*measure", line, re.I)]
    if errors:
        raise SpiceError(f"{name}: ngspice error: {errors[0]}")
    aborted = [line.strip() for line in text.splitlines() if ABORTED.search(line)]
    if aborted:
        raise ConvergenceError(f"{name}: ngspice aborted: {aborted[0]}")
    if failed:
        raise WindowError(f"{name}: measurement {failed[0]} failed")

    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match and match.group(1).lower() in expected:
            values[match.group(1).lower()] = float(match.group(2))

    missing = [key for key in expected if key not in values]
    if missing:
        raise SpiceError(f"{name}: measurement {missing[0]} missing from the log")
    for key, check in expected.items():
        if check is not None:
            target, tolerance, *kind = check
            if abs(values[key] - target) > tolerance:
                error = SpiceError if kind == [START] else WindowError
                raise error(f"{name}: {key} = {values[key]:.4g}, not within "
                            f"{tolerance:.3g} of {target:.4g}")
    return values


def _run_deck(deck, expected, folder, name, environment, spiceinit):
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    shutil.copyfile(spiceinit, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    with open(folder / "deck.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "deck.log").read_text(errors="replace")
    if done.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise SpiceError(f"{name}: ngspice exit status {done.returncode}\n{tail}")
    return parse_log(text, expected, name)


def run_job(job, folder, environment, spiceinit):
    """Values and the name of the deck that gave them."""
    tried = {"deck"}
    deck, label = job.deck, "deck"
    while True:
        try:
            return _run_deck(deck, job.expected, folder, f"{job.name} ({label})", environment,
                             spiceinit), label
        except WindowError:
            if job.longer is None or "longer" in tried:
                raise
            deck, label = job.longer, "longer"
        except ConvergenceError:
            if job.fallback is None or "fallback" in tried:
                raise
            deck, label = job.fallback, "fallback"
        tried.add(label)


class Cache:
    def __init__(self, folder, fingerprint):
        self.folder = Path(folder)
        self.fingerprint = fingerprint

    def key(self, job):
        return cache_key(job.deck, self.fingerprint, job.expected)

    def get(self, job):
        entry = self.entry(job)
        return None if entry is None else entry[0]

    def entry(self, job):
        """Stored values and the deck that gave them, or None."""
        path = self.folder / self.key(job)[:2] / self.key(job) / "result.json"
        if not path.is_file():
            return None
        try:
            stored = json.loads(path.read_text())
            values = {key: float(stored["values"][key]) for key in job.expected}
            if not all(math.isfinite(value) for value in values.values()):
                raise ValueError("a stored value is not finite")
        except (ValueError, KeyError, TypeError):
            shutil.rmtree(path.parent)
            return None
        return values, stored.get("used", "deck")

    def put(self, job, values, used="deck"):
        folder = self.folder / self.key(job)[:2] / self.key(job)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.sp").write_text(job.deck)
        scratch = folder / "result.json.part"
        scratch.write_text(json.dumps({"name": job.name, "used": used, "values": values},
                                      indent=1))
        os.replace(scratch, folder / "result.json")


_worker = {}


def _start_worker(run_root, environment, spiceinit, counter):
    with counter.get_lock():
        counter.value += 1
        number = counter.value
    _worker.update(folder=Path(run_root) / f"w{number}", environment=environment,
                   spiceinit=spiceinit)


def _work(numbered):
    number, job = numbered
    folder = _worker["folder"]
    try:
        values, used = run_job(job, folder, _worker["environment"], _worker["spiceinit"])
        return number, values, used, None
    except SpiceError as error:
        # keep the failed deck and log, because the worker reuses its folder
        kept = folder.parent.parent / "failed" / re.sub(r"[^\w.-]+", "_", job.name)
        shutil.rmtree(kept, ignore_errors=True)
        shutil.copytree(folder, kept)
        return number, None, None, f"{error} (kept in {kept})"


class Runner:
    """Runs jobs with one worker per core, each in its own folder, one ngspice at a time."""

    def __init__(self, kit, build="build", workers=None, progress=True):
        self.kit = kit
        self.build = Path(build)
        self.workers = workers or len(os.sched_getaffinity(0))
        self.progress = progress
        self.cache = Cache(self.build / "cache", kit.fingerprint())
        self.simulated = 0
        self.hits = 0
        self.used = {}

    def run(self, jobs, label="ngspice"):
        results, pending = [], []
        for number, job in enumerate(jobs):
            entry = self.cache.entry(job)
            if entry is None:
                pending.append(number)
                results.append(None)
            else:
                results.append(entry[0])
                self.used[entry[1]] = self.used.get(entry[1], 0) + 1
        self.hits += len(jobs) - len(pending)

        if pending:
            failures = []
            counter = multiprocessing.Value("i", 0)
            context = multiprocessing.get_context("fork")
            # a folder per process, so two runs on one build folder keep apart
            run_root = self.build / "run" / str(os.getpid())
            workers = min(self.workers, len(pending))
            # Decks are handed out one at a time, so that after a failed deck no new one starts
            # and the run fails soon; decks already running finish, so no ngspice is orphaned.
            finished = queue.SimpleQueue()
            upcoming = iter(pending)
            running = 0
            with context.Pool(workers, _start_worker,
                              (run_root, self.kit.environment(), str(self.kit.spiceinit),
                               counter)) as pool, \
                    tqdm(total=len(pending), desc=label, unit="deck",
                         disable=not self.progress, mininterval=2.0) as bar:

                def start():
                    number = next(upcoming, None)
                    if number is None:
                        return 0
                    pool.apply_async(_work, ((number, jobs[number]),), callback=finished.put,
                                     error_callback=finished.put)
                    return 1

                for _ in range(workers):
                    running += start()
                while running:
                    outcome = finished.get()
                    running -= 1
                    if isinstance(outcome, BaseException):
                        raise outcome
                    number, values, used, error = outcome
                    bar.update()
                    if error:
                        failures.append(error)
                    else:
                        self.cache.put(jobs[number], values, used)
                        self.used[used] = self.used.get(used, 0) + 1
                        results[number] = values
                    if not failures:
                        running += start()
            done = len(pending) - sum(1 for _ in upcoming)
            self.simulated += done - len(failures)
            if failures:
                raise SpiceError(f"{len(failures)} of {len(pending)} decks failed, and "
                                 f"{len(pending) - done} were not started after the first; first: "
                                 f"{failures[0]} (decks and logs in {run_root})")
            shutil.rmtree(run_root, ignore_errors=True)
        return results
