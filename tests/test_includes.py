# -----------------------------------------------------------------------------
# tests/test_includes.py : include walk against ngspice's own reading
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from vodrift import inputs, spice
from vodrift.kits import sky130

CASES = Path(__file__).parent / "cases" / "includes"

# Each case's files set the parameter which, so the printed level names the file that ngspice read
BODY = """v1 1 0 {which}
r1 1 0 1k
"""
DECK = """* include walk check
{models}
{body}
.control
op
print v(1)
.endc
.end
"""
OPENED = re.compile(r'openat\(AT_FDCWD, "([^"]+)", O_RDONLY[^)]*\) = \d+$')


def _case(tmp_path, name):
    copy = tmp_path / name
    shutil.copytree(CASES / name, copy, symlinks=True)
    return copy


def _ngspice(folder, models, body=BODY):
    """Exit code, printed level and the files that ngspice opened, as strace saw them."""
    if shutil.which("strace") is None:
        pytest.fail("strace is not on PATH; .ci/run installs it")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(DECK.format(models="\n".join(models), body=body))
    trace = folder.parent / f"{folder.name}.trace"
    result = subprocess.run(["strace", "-f", "-e", "trace=openat", "-o", str(trace), "ngspice", "-b", "deck.sp"],
                            cwd=folder, capture_output=True, text=True, timeout=300)
    level = re.search(r"^v\(1\) = (\S+)", result.stdout, re.M)
    opened = set()
    for line in trace.read_text().splitlines():
        match = OPENED.search(line)
        if match and os.path.isfile(os.path.join(folder, match.group(1))):
            opened.add(inputs.physical(match.group(1), folder))
    opened -= {str(folder / "deck.sp"), str(folder / ".spiceinit")}
    return result.returncode, float(level.group(1)) if level else None, opened


def _within(paths, *roots):
    return {path for path in paths if any(path.startswith(str(root) + "/") for root in roots)}


# -----------------------------------------------------------------------------
# Sections and folders
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("section, which", [("FAST", 1.0), ("slow", 2.0)])
def test_a_library_is_opened_whole_and_only_the_named_section_is_followed(tmp_path, section, which):
    case = _case(tmp_path, "sections")
    models = [f'.lib "{case / "library.spice"}" {section}']
    code, level, opened = _ngspice(tmp_path / "run", models)
    assert code == 0 and level == which

    files = inputs.model_inputs(models, tmp_path / "run")
    assert set(files) == _within(opened, case)
    read = {"library.spice", "top.spice", "fast/parameters.spice", "shared/common.spice", "slow_parameters.spice"}
    read |= {"shared/corners.spice", "shared/extreme.spice"} if section == "FAST" else {"shared/unused.spice"}
    assert set(files) == {str(case / name) for name in read}
    assert list(files)[0] == str(case / "library.spice")
    assert files[str(case / "shared" / "common.spice")] == inputs.sha256(case / "shared" / "common.spice")


def test_an_include_in_a_section_that_is_not_named_must_still_exist(tmp_path):
    case = _case(tmp_path, "unread_section")
    models = [f'.lib "{case / "library.spice"}" tt']
    code, level, _ = _ngspice(tmp_path / "run", models)
    assert code != 0 and level is None
    with pytest.raises(inputs.InputError, match=re.escape(str(case / "absent.spice"))):
        inputs.model_inputs(models, tmp_path / "run")


def test_a_file_name_on_a_continuation_line_is_no_include(tmp_path):
    case = _case(tmp_path, "continued")
    models = [".include", f'+ "{case / "val.spice"}"']
    code, level, _ = _ngspice(tmp_path / "run", models)
    assert code != 0 and level is None
    with pytest.raises(inputs.InputError, match="names no file"):
        inputs.model_inputs(models, tmp_path / "run")


def test_missing_include_section_and_garbled_lib_line_fail(tmp_path):
    case = _case(tmp_path, "sections")
    with pytest.raises(inputs.InputError, match="has no section nosuch"):
        inputs.model_inputs([f'.lib "{case / "library.spice"}" nosuch'], tmp_path)
    with pytest.raises(inputs.InputError, match=re.escape(str(case / "nofile.spice"))):
        inputs.model_inputs([f'.include "{case / "nofile.spice"}"'], tmp_path)
    with pytest.raises(inputs.InputError, match="names no section"):
        inputs.model_inputs([f'.lib "{case / "library.spice"}"'], tmp_path)


# -----------------------------------------------------------------------------
# Links and the working folder
# -----------------------------------------------------------------------------

# Case, its model line, the folder that ngspice runs in, the level printed and the files read
LINKS = [
    # A library is read beside its real path
    ("lib_link", '.lib "copy/lib.spice" tt', ".", 1.0, ["copy/lib.spice", "real/val.spice"]),
    # The file system follows kit/dir to other/dir before it takes the parent step
    ("folder_link", ".include kit/dir/inc.spice", ".", 2.0, ["kit/dir/inc.spice", "other/val.spice"]),
    # An included file is read beside the path that named it
    ("file_link", ".include copy/inc.spice", ".", 2.0, ["copy/inc.spice", "copy/val.spice"]),
    # The working folder comes before the including file's own
    ("working_folder", '.include "{case}/models/inc.spice"', "run", 2.0, ["models/inc.spice", "run/val.spice"]),
]


@pytest.mark.parametrize("name, line, run, which, read", LINKS, ids=[case[0] for case in LINKS])
def test_walk_reads_the_file_that_ngspice_reads(tmp_path, name, line, run, which, read):
    case = _case(tmp_path, name)
    models = [line.format(case=case)]
    code, level, opened = _ngspice(case / run, models)
    assert code == 0 and level == which
    files = inputs.model_inputs(models, case / run)
    assert set(files) == _within(opened, case) == {str(case / path) for path in read}


def test_a_spiceinit_that_sets_sourcepath_is_refused(tmp_path):
    with pytest.raises(inputs.InputError, match="sourcepath"):
        inputs.deck_inputs([], ["set sourcepath = ( /elsewhere )"], tmp_path)


def test_physical_path_follows_a_link_only_where_a_parent_step_leaves_it(tmp_path):
    (tmp_path / "other" / "dir").mkdir(parents=True)
    (tmp_path / "kit").mkdir()
    (tmp_path / "kit" / "dir").symlink_to(tmp_path / "other" / "dir")
    assert inputs.physical("kit/dir/./inc.spice", tmp_path) == str(tmp_path / "kit" / "dir" / "inc.spice")
    assert inputs.physical("kit/dir/../val.spice", tmp_path) == str(tmp_path / "other" / "val.spice")
    assert inputs.physical("kit/./plain/../val.spice", tmp_path) == str(tmp_path / "kit" / "val.spice")


# -----------------------------------------------------------------------------
# The kit as ngspice reads it
# -----------------------------------------------------------------------------

KIT_BODY = """v1 1 0 1.8
x1 1 1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
"""


def _mirror(source, target, linked=()):
    """A folder of real subfolders and links to the files of source; names in linked are links themselves."""
    target.mkdir(parents=True)
    for entry in source.iterdir():
        if entry.is_dir() and entry.name not in linked:
            _mirror(entry, target / entry.name)
        else:
            (target / entry.name).symlink_to(entry)


def test_walk_opens_exactly_the_kit_files_that_ngspice_opens(tmp_path):
    models = sky130.model_lines("tt")
    code, level, opened = _ngspice(tmp_path / "run", models, KIT_BODY)
    assert code == 0 and level == pytest.approx(1.8)
    root = inputs.physical(str(sky130.pdk_root()), "/")
    files = inputs.model_inputs(models, tmp_path / "run")
    assert set(files) == _within(opened, root)
    assert len(files) > 150 and any("parameters_fet_ss" in path for path in files)


def test_walk_opens_exactly_the_files_that_ngspice_opens_in_a_linked_kit_copy(tmp_path, monkeypatch):
    # Real folders of links, one linked folder, and the library and one parameter file as real copies
    kit = sky130.pdk_root()
    copy = tmp_path / "pdk" / "sky130A"
    _mirror(kit / "libs.tech" / "combined", copy / "libs.tech" / "combined", linked=("corners",))
    (copy / "libs.ref").mkdir()
    _mirror(kit / "libs.ref" / "sky130_fd_pr", copy / "libs.ref" / "sky130_fd_pr")
    combined = copy / "libs.tech" / "combined"
    edited = combined / "continuous" / "parameters_fet_tt.spice"
    for path in (combined / "sky130.lib.spice", edited):
        path.unlink()
        path.write_bytes((kit / path.relative_to(copy)).read_bytes())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    models = sky130.model_lines("tt")
    code, level, opened = _ngspice(tmp_path / "run", models, KIT_BODY)
    assert code == 0 and level == pytest.approx(1.8)
    files = inputs.model_inputs(models, tmp_path / "run")
    assert set(files) == _within(opened, copy, inputs.physical(str(kit), "/"))
    assert str(edited) in files and str(kit / edited.relative_to(copy)) not in files

    # A linked library is read beside its target, so none of the copy's own files
    (combined / "sky130.lib.spice").unlink()
    (combined / "sky130.lib.spice").symlink_to(kit / "libs.tech" / "combined" / "sky130.lib.spice")
    code, level, opened = _ngspice(tmp_path / "linked", models, KIT_BODY)
    files = inputs.model_inputs(models, tmp_path / "linked")
    assert code == 0 and set(files) == _within(opened, copy, inputs.physical(str(kit), "/"))
    assert str(edited) not in files and str(kit / edited.relative_to(copy)) in files

    # The linked corners folder is left by its target on the way to libs.ref
    pm3 = "sky130_fd_pr__special_nfet_01v8__tt.pm3.spice"
    assert str(kit / "libs.ref" / "sky130_fd_pr" / "spice" / pm3) in files
    assert str(copy / "libs.ref" / "sky130_fd_pr" / "spice" / pm3) not in files


# -----------------------------------------------------------------------------
# Finished decks read back only while the files that ngspice read are unchanged
# -----------------------------------------------------------------------------

RESUME = """* include walk resume check
.include "{include}"
v1 1 0 {{which}}
r1 1 0 1k
.control
op
let level = v(1)
echo "VR level 0 value=$&level"
quit
.endc
.end
"""


def test_a_finished_deck_is_run_again_when_the_file_behind_a_linked_folder_changes(tmp_path):
    case = _case(tmp_path, "folder_link")
    text = RESUME.format(include=case / "kit" / "dir" / "inc.spice")
    folder = tmp_path / "deck"
    first = spice.run_deck(folder, text, [], [("level", 0)])
    assert first["values"] == {("level", 0): {"value": 2.0}} and not first["read_back"]

    # The file beside the link is not read by ngspice, so its edit keeps the finished deck
    (case / "kit" / "val.spice").write_text(".param which = 3\n")
    assert spice.run_deck(folder, text, [], [("level", 0)])["read_back"]

    (case / "other" / "val.spice").write_text(".param which = 4\n")
    again = spice.run_deck(folder, text, [], [("level", 0)])
    assert not again["read_back"] and again["values"] == {("level", 0): {"value": 4.0}}
