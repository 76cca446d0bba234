# -----------------------------------------------------------------------------
# vodrift/spice.py : ngspice worker pool and result parsing
# -----------------------------------------------------------------------------

import functools
import hashlib
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from vodrift import inputs

RESULT = re.compile(r"^VR (\S+) (\d+)((?: \S+=\S+)*)\s*$")
FAILURE = re.compile(r"^VF (\S+) (\d+) (.*)$")

# The control language reports a bad expression and goes on with the variable
# unchanged, so a search could close on a wrong bracket.  Every such line fails
# the deck, except a measure that found no crossing, which the templates test.
CONTROL_ERROR = re.compile(r"^\s*(Error\b|Warning from checkvalid)")
MEASURE_MISS = re.compile(r"^Error: measure\s+\S+\s+\S+ : out of interval\s*$")

# An aborted transient leaves a partial plot and the control block goes on, so
# a measure before the abort still finds its crossing
ABORT = re.compile(r"^\s*(doAnalyses:.*|.*\bsimulation\(s\) aborted)\s*$")
ABORTED = "transient aborted"
REPEAT = re.compile(r"^VN (\S+) (\d+) ")
TRANSIENT_START = "Initial Transient Solution"


class SpiceError(RuntimeError):
    pass


@functools.lru_cache(maxsize=None)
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


def aborts(text, expected):
    """Aborted transients by point, each as (line, repeated), and the aborts that no point owns.

    ngspice 45 was traced flushing its standard output just before it writes
    the doAnalyses line, so an abort lies among the echo lines in the order of
    events. A point owns an abort when a transient started between the result
    line before the abort and the abort, the first result line after it is
    that point's, and every result line up to it follows expected. An abort
    counts as repeated when the next transient start, notice or result line
    is the template's repeat notice for that point.
    """
    expected = list(expected)
    owned = {}
    loose = []
    printed = 0
    in_order = True
    waiting = []
    group = None
    started = False
    for line in text.splitlines():
        line = line.strip()
        if ABORT.match(line):
            if group is None:
                group = {"lines": [], "next": None, "started": started}
                waiting.append(group)
            group["lines"].append(line)
            if line.endswith("aborted"):
                group = None
            continue

        # Transient starts, repeat notices and result lines close an abort
        notice = REPEAT.match(line)
        closing = line.startswith(("VR ", "VF "))
        if not (notice or closing or line.startswith(TRANSIENT_START)):
            continue
        group = None
        for each in waiting:
            if each["next"] is None:
                each["next"] = (notice.group(1), int(notice.group(2))) if notice else False
        started = started or line.startswith(TRANSIENT_START)
        if not closing:
            continue

        # A result line hands the aborts before it to its point
        match = RESULT.match(line) or FAILURE.match(line)
        key = (match.group(1), int(match.group(2))) if match else None
        in_order = in_order and printed < len(expected) and key == expected[printed]
        printed += 1
        started = False
        for each in waiting:
            if in_order and each["started"] and each["next"] in (key, False):
                owned.setdefault(key, []).append((_abort_line(each["lines"]), each["next"] == key))
            else:
                loose.append(_abort_line(each["lines"]))
        waiting = []
    loose += [_abort_line(each["lines"]) for each in waiting]
    return owned, loose


def _abort_line(lines):
    return next((line for line in lines if "Timestep too small" in line), lines[0])


def abort_line(reason):
    """The ngspice line of a failure that an aborted transient caused, or None."""
    if not reason.startswith(ABORTED + ": "):
        return None
    return reason[len(ABORTED) + 2:].rsplit(", see ", 1)[0]


# -----------------------------------------------------------------------------
# Decks and their finished markers
# -----------------------------------------------------------------------------

MARKER = "finished.json"
MARKER_FIELDS = {"key": str, "returncode": int, "seconds": float, "cpu": float, "transients": int}


def deck_key(deck_text, spiceinit_text, version, files):
    """SHA-256 over everything that decides what ngspice prints for a deck."""
    content = {"deck": deck_text, "spiceinit": spiceinit_text, "ngspice": version,
               "files": sorted([str(path), digest] for path, digest in files.items())}
    return hashlib.sha256(json.dumps(content, sort_keys=True).encode()).hexdigest()


def read_marker(folder, key):
    """Figures of a finished run of this exact deck, or None where anything is amiss."""
    folder = Path(folder)
    if not (folder / "ngspice.log").is_file():
        return None
    try:
        marker = json.loads((folder / MARKER).read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError):
        return None
    if not isinstance(marker, dict) or set(marker) != set(MARKER_FIELDS):
        return None
    for name, kind in MARKER_FIELDS.items():
        value = marker[name]
        if isinstance(value, bool) or not isinstance(value, (int, float) if kind is float else kind):
            return None
        if kind is not str and not (math.isfinite(value) and value >= 0):
            return None
    if marker["key"] != key:
        return None
    return marker


def write_marker(folder, marker):
    # Written under another name and renamed, so a stop part way leaves no marker
    folder = Path(folder)
    part = folder / (MARKER + ".part")
    part.write_text(json.dumps(marker, indent=1) + "\n")
    os.replace(part, folder / MARKER)


def judge(text, expected, returncode, folder):
    """Values, failures and repeated aborts of a deck's log, after its exit code, control errors and aborts."""
    log = Path(folder) / "ngspice.log"
    values, failures = parse_output(text, expected)
    if returncode != 0:
        for key in expected:
            values.pop(key, None)
            failures.setdefault(key, f"ngspice exit {returncode}, see {log}")
    errors = control_errors(text)
    if errors:
        for key in expected:
            values.pop(key, None)
            failures[key] = f"ngspice control error '{errors[0]}', see {log}"

    # Aborts after the control errors, since an abort is the cause of what follows it
    owned, loose = aborts(text, expected)
    repeated = {}
    for key, found in owned.items():
        standing = [line for line, was_repeated in found if not was_repeated]
        if standing:
            values.pop(key, None)
            failures[key] = f"{ABORTED}: {standing[0]}, see {log}"
        else:
            repeated[key] = [f"{ABORTED}: {line}, see {log}" for line, _ in found]
    if loose:
        for key in expected:
            values.pop(key, None)
            failures[key] = f"{ABORTED}: {loose[0]}, see {log}"
        repeated = {}
    return values, failures, repeated


def run_deck(folder, deck_text, spiceinit, expected, files=None):
    """One deck in its own folder, read back where that folder holds a finished run of it.

    files maps every file that ngspice reads for the deck to its SHA-256, as inputs.deck_inputs
    gives it. Without them they are found from the deck's own include lines. expected lists
    the points in the order in which the deck runs them.
    """
    folder = Path(folder)
    spiceinit_text = "\n".join(spiceinit) + "\n"
    if files is None:
        files = inputs.deck_inputs(deck_text.splitlines(), spiceinit, folder)
    key = deck_key(deck_text, spiceinit_text, ngspice_version(), files)

    # Read back a finished run of the same deck
    marker = read_marker(folder, key)
    if marker is not None:
        text = (folder / "ngspice.log").read_text(errors="replace")
        if text.count(TRANSIENT_START) == marker["transients"]:
            values, failures, repeated = judge(text, expected, marker["returncode"], folder)
            return {"values": values, "failures": failures, "repeated": repeated,
                    "seconds": marker["seconds"], "cpu": marker["cpu"],
                    "transients": marker["transients"], "folder": str(folder),
                    "returncode": marker["returncode"], "read_back": True}

    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text(spiceinit_text)
    started = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "ngspice.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, env={**os.environ, "OMP_NUM_THREADS": "1"})
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    elapsed = time.monotonic() - started
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / "ngspice.log").read_text(errors="replace")
    values, failures, repeated = judge(text, expected, result.returncode, folder)
    trials = text.count(TRANSIENT_START)

    # A deck killed by a signal has a negative code and is run again next time
    if result.returncode >= 0:
        write_marker(folder, {"key": key, "returncode": result.returncode, "seconds": elapsed, "cpu": cpu,
                              "transients": trials})
    return {"values": values, "failures": failures, "repeated": repeated, "seconds": elapsed, "cpu": cpu,
            "transients": trials, "folder": str(folder), "returncode": result.returncode, "read_back": False}


def _worker(arguments):
    return run_deck(*arguments)


def run_jobs(jobs, workers, label=""):
    """jobs: list of (folder, deck_text, spiceinit, expected[, files]). Returns results in order."""
    results = [None] * len(jobs)
    done = 0
    read_back = 0
    with ProcessPoolExecutor(max_workers=max(1, workers)) as pool:
        futures = {pool.submit(_worker, job): index for index, job in enumerate(jobs)}
        for future in as_completed(futures):
            results[futures[future]] = future.result()
            done += 1
            read_back += results[futures[future]]["read_back"]
            width = 30
            filled = width * done // len(jobs)
            sys.stderr.write(f"\r{label} [{'#' * filled}{'.' * (width - filled)}] {done}/{len(jobs)} decks, "
                             f"{read_back} read back")
            sys.stderr.flush()
    sys.stderr.write("\n")
    return results
