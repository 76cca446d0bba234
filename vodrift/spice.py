# -----------------------------------------------------------------------------
# vodrift/spice.py : ngspice worker pool and result parsing
# -----------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

RESULT = re.compile(r"^VR (\S+) (\d+)((?: \S+=\S+)*)\s*$")
FAILURE = re.compile(r"^VF (\S+) (\d+) (.*)$")

# The control language reports a bad expression and goes on with the variable
# unchanged, so a search could close on a wrong bracket.  Every such line fails
# the deck, except a measure that found no crossing, which the templates test.
CONTROL_ERROR = re.compile(r"^\s*(Error\b|Warning from checkvalid)")
MEASURE_MISS = re.compile(r"^Error: measure\s+\S+\s+\S+ : out of interval\s*$")


class SpiceError(RuntimeError):
    pass


def ngspice_version():
    try:
        out = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60).stdout
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    match = re.search(r"ngspice-(\d+\S*)", out)
    if not match:
        raise SpiceError(f"cannot read the ngspice version from: {out[:200]!r}")
    return match.group(1)


def control_errors(text):
    return [line.strip() for line in text.splitlines()
            if CONTROL_ERROR.match(line) and not MEASURE_MISS.match(line.strip())]


def parse_output(text, expected):
    """Measures by (task, point); points that printed nothing are failures."""
    values = {}
    failures = {}
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match:
            fields = {}
            for item in match.group(3).split():
                key, _, number = item.partition("=")
                try:
                    fields[key] = float(number)
                except ValueError:
                    fields = None
                    break
            key = (match.group(1), int(match.group(2)))
            if fields is None:
                failures[key] = f"unparsed result line: {line.strip()}"
            else:
                values[key] = fields
            continue
        match = FAILURE.match(line.strip())
        if match:
            failures[(match.group(1), int(match.group(2)))] = match.group(3)
    for key in expected:
        if key not in values and key not in failures:
            failures[key] = "no result printed"
    for key in list(values):
        if key not in expected:
            raise SpiceError(f"unexpected result for {key}")
    return values, failures


def run_deck(folder, deck_text, spiceinit, expected):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text("\n".join(spiceinit) + "\n")
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    elapsed = time.monotonic() - started
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / "ngspice.log").read_text(errors="replace")
    values, failures = parse_output(text, expected)
    if result.returncode != 0:
        for key in expected:
            values.pop(key, None)
            failures.setdefault(key, f"ngspice exit {result.returncode}, see {folder / 'ngspice.log'}")
    errors = control_errors(text)
    if errors:
        for key in expected:
            values.pop(key, None)
            failures[key] = f"ngspice control error '{errors[0]}', see {folder / 'ngspice.log'}"
    trials = text.count("Initial Transient Solution")
    return {"values": values, "failures": failures, "seconds": elapsed, "cpu": cpu, "transients": trials,
            "folder": str(folder), "returncode": result.returncode}


def _worker(arguments):
    return run_deck(*arguments)


def run_jobs(jobs, workers, label=""):
    """jobs: list of (folder, deck_text, spiceinit, expected). Returns results in order."""
    results = [None] * len(jobs)
    done = 0
    with ProcessPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(_worker, job): index for index, job in enumerate(jobs)}
        for future in as_completed(futures):
            results[futures[future]] = future.result()
            done += 1
            width = 30
            filled = width * done // len(jobs)
            sys.stderr.write(f"\r{label} [{'#' * filled}{'.' * (width - filled)}] {done}/{len(jobs)} decks")
            sys.stderr.flush()
    sys.stderr.write("\n")
    return results
