# -----------------------------------------------------------------------------
# tests/test_provenance.py : source hash and library stamps
# -----------------------------------------------------------------------------

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vodrift.liberty.writer import check_stamp
from vodrift.measure import run

ROOT = Path(__file__).parent.parent
LIBRARIES = sorted((ROOT / "lib").rglob("*.lib"))
SOURCE = re.compile(r"bench source ([0-9a-f]{12})")


def _copy_sources(target):
    for path in run.source_files() + run.source_files(names=run.WRITER_SOURCES):
        destination = target / path.relative_to(ROOT)
        destination.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, destination)
    return target


# -----------------------------------------------------------------------------
# Source hash
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, old, new, names", [
    ("vodrift/measure/run.py", "PS / derate", "PS * derate", run.BENCH_SOURCES),
    ("vodrift/config.py", "TEMP_RANGE = (-40.0, 125.0)", "TEMP_RANGE = (-45.0, 125.0)", run.BENCH_SOURCES),
    ("templates/search.sp", "let grow = 0", "let grow = 1", run.BENCH_SOURCES),
    ("vodrift/liberty/writer.py", 'out.line("delay_model : table_lookup;")', 'out.line("delay_model : table;")',
     run.WRITER_SOURCES),
])
def test_source_hash_follows_every_file_that_shapes_a_library(tmp_path, name, old, new, names):
    root = _copy_sources(tmp_path)
    before = run.source_hash(root, names)
    assert before == run.source_hash(names=names)
    other = [group for group in (run.BENCH_SOURCES, run.WRITER_SOURCES) if group != names][0]
    untouched = run.source_hash(root, other)
    path = root / name
    assert old in path.read_text()
    path.write_text(path.read_text().replace(old, new))
    assert run.source_hash(root, names) != before
    assert run.source_hash(root, other) == untouched


def test_missing_source_fails(tmp_path):
    root = _copy_sources(tmp_path)
    shutil.rmtree(root / "templates")
    with pytest.raises(FileNotFoundError, match="templates"):
        run.source_hash(root)


def test_every_module_behind_a_library_is_hashed():
    # Import the stages that write a library, then list the package modules they pulled in
    script = ("import sys, vodrift.measure.run, vodrift.liberty.writer, vodrift.kits.sky130\n"
              "print('\\n'.join(m.__file__ for n, m in sys.modules.items() if n.startswith('vodrift')))")
    out = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, check=True).stdout
    loaded = {Path(line).resolve() for line in out.split()}
    hashed = {path.resolve() for path in run.source_files() + run.source_files(names=run.WRITER_SOURCES)}
    assert loaded and loaded <= hashed, sorted(str(p) for p in loaded - hashed)


# -----------------------------------------------------------------------------
# Stamps of the committed libraries
# -----------------------------------------------------------------------------

def test_libraries_are_committed():
    assert LIBRARIES


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda p: p.name)
def test_committed_library_is_unedited(path):
    check_stamp(path.read_text())


BLOCK = re.compile(r"^ Block (\S+): vodrift run configs/(\S+)\.toml --cell (\S+), commit (\S+), ngspice \S+, "
                   r"bench source ([0-9a-f]{12})$", re.M)


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda p: p.name)
def test_each_block_of_a_committed_library_and_its_report_name_one_run(path):
    # make libs writes a cell's block and its unseen report from one run
    config = f"{path.parent.name}_{path.stem}"
    blocks = BLOCK.findall(path.read_text().split("*/")[0])
    assert blocks
    for cell, named_config, option, commit, source in blocks:
        assert named_config == config and option == cell
        report = ROOT / "reports" / "unseen" / config / f"{cell}.md"
        assert report.is_file(), f"{report} is missing"
        text = report.read_text()
        assert SOURCE.findall(text) == [source] and f"commit {commit}." in text, report


def test_edited_library_fails_its_stamp():
    text = LIBRARIES[0].read_text()
    check_stamp(text)
    edited = text.replace("\n", "\n\n", 40)
    with pytest.raises(ValueError, match="differs"):
        check_stamp(edited)
    lines = text.splitlines(keepends=True)
    cut = next(n for n, line in enumerate(lines) if line.strip().startswith("values"))
    with pytest.raises(ValueError, match="differs"):
        check_stamp("".join(lines[:cut] + lines[cut + 1:]))


def test_library_without_a_stamp_fails():
    text = LIBRARIES[0].read_text()
    stripped = re.sub(r"^ Text SHA-256 .*\n", "", text, count=1, flags=re.M)
    with pytest.raises(ValueError, match="no text stamp"):
        check_stamp(stripped)
    with pytest.raises(ValueError, match="no text stamp"):
        check_stamp("library (x) {\n}\n")
