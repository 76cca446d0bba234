# -----------------------------------------------------------------------------
# vodrift/inputs.py : files that ngspice reads for a deck
# -----------------------------------------------------------------------------

import hashlib
import os
import re
import shutil
from pathlib import Path

STATEMENT = re.compile(r"^\.(include|inc|lib|endl)(?:\s+(.*))?$", re.I)
WORD = re.compile(r'"([^"]*)"|\'([^\']*)\'|(\S+)')
OSDI = re.compile(r"^osdi\s+(.*)$", re.I)


class InputError(RuntimeError):
    pass


def _words(text):
    """Words of a statement, quotes removed, up to an inline comment."""
    words = []
    for match in WORD.finditer(text or ""):
        if match.group(3) is not None and (match.group(3) == "$" or match.group(3).startswith((";", "//"))):
            break
        words.append(next(group for group in match.groups() if group is not None))
    return words


def _quoted(text):
    return (text or "").lstrip()[:1] in ("'", '"')


def statements(text):
    """Lines as (line number, text), comments and blank lines dropped.

    ngspice takes .include and .lib lines before it joins continuation lines,
    so a file name on a '+' line is no part of them and is not joined here.
    """
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line and not line.startswith("*"):
            found.append((number, line))
    return found


# -----------------------------------------------------------------------------
# Paths as ngspice resolves them
# -----------------------------------------------------------------------------

def physical(text, cwd):
    """Path that the file system opens for a name, links that a '..' leaves followed first."""
    path = text if os.path.isabs(text) else os.path.join(os.path.abspath(cwd), text)
    result = "/"
    for part in path.split("/"):
        if part in ("", "."):
            continue
        result = os.path.dirname(os.path.realpath(result)) if part == ".." else os.path.join(result, part)
    return result


def below_root(path, roots):
    """A path below the first of roots that holds it as relative text, any other one as it is."""
    for root in roots:
        if root and path.startswith(root.rstrip("/") + "/"):
            return path[len(root.rstrip("/")) + 1:]
    return path


def _folder_of(text):
    folder = os.path.dirname(text)
    return folder or "."


class _Walk:
    """Files that ngspice 45 opens for a deck, run in folder cwd, in the order it opens them.

    ngspice reads the deck and every .include in it first, then each .lib
    reference. A library file is read once and whole, so every .include in
    it is opened, in every section, but only the named section's .lib lines
    are followed. Every file read adds its folder to sourcepath: the folder of
    the path that was opened for an .include, the folder of the real path,
    links resolved, for a library. A relative name is looked up as ./NAME in
    the working folder and in every sourcepath folder, in the order they were
    added, and only then beside the file that names it.
    """

    def __init__(self, cwd, sourcepath):
        self.cwd = os.path.abspath(cwd)
        self.search = dict.fromkeys(sourcepath)
        self.digests = {}
        self.texts = {}
        self.libraries = {}

    # Resolution
    def _exists(self, text):
        return os.path.exists(os.path.join(self.cwd, text))

    def _candidates(self, text):
        yield text
        if not os.path.isabs(text):
            for entry in list(self.search):
                yield f"{entry}/{text}"

    def locate(self, name, folder, here):
        if name.startswith("~/"):
            name = os.path.expanduser(name)
        if os.path.isabs(name) or not folder:
            tried = list(self._candidates(name))
        else:
            tried = [*self._candidates("./" + name), *self._candidates(f"{folder}/./{name}")]
        found = next((text for text in tried if self._exists(text)), None)
        if found is None:
            places = ", ".join(dict.fromkeys(physical(text, self.cwd) for text in tried))
            raise InputError(f"{here} names {name}, which does not exist (tried {places})")
        return found

    # Reading
    def load(self, text, where):
        key = physical(text, self.cwd)
        if key not in self.texts:
            try:
                data = Path(key).read_bytes()
            except FileNotFoundError:
                raise InputError(f"{where} names {key}, which does not exist") from None
            except IsADirectoryError:
                raise InputError(f"{where} names {key}, which is a folder") from None
            self.digests[key] = hashlib.sha256(data).hexdigest()

            # Only .include, .lib and .endl lines shape the walk, and model files run to megabytes
            self.texts[key] = [(number, line) for number, line in statements(data.decode(errors="replace"))
                               if line[:1] == "." and STATEMENT.match(line)]
        return key, self.texts[key]

    def _splice(self, lines, origin, folder, depth):
        """Lines with each .include replaced by the lines of its file, as (file, number, line)."""
        spliced = []
        for number, line in lines:
            keyword, rest, words = _parse(line)
            if keyword not in ("include", "inc"):
                spliced.append((origin, number, line))
                continue
            here = f"{origin}:{number}" if origin != "deck" else f"deck line {number}"
            if not words:
                raise InputError(f"{here}: '{line}' names no file")
            found = self.locate(words[0], folder, here)
            spliced += self.read(found, _folder_of(found), here, depth + 1)
        return spliced

    def read(self, text, folder, where, depth=0):
        if depth > MAX_DEPTH:
            raise InputError(f"{where}: includes nest deeper than {MAX_DEPTH} files")
        key, lines = self.load(text, where)
        self.search.setdefault(folder)
        return self._splice(lines, key, folder, depth)

    def library(self, text, where):
        real = os.path.realpath(os.path.join(self.cwd, text))
        if real not in self.libraries:
            home = os.path.dirname(real)
            self.libraries[real] = (home, self.read(text, home, where))
        return self.libraries[real]

    def deck(self, lines):
        self.expand(_outside(self._splice(lines, "deck", ".", 0)), ".", 0)

    def expand(self, body, folder, depth):
        """Follow each .lib reference of the lines that the deck keeps."""
        for origin, number, line in body:
            keyword, rest, words = _parse(line)
            if keyword != "lib":
                continue
            here = f"{origin}:{number}" if origin != "deck" else f"deck line {number}"
            if len(words) < 2:
                # Inside a section or a deck, .lib can only name a file and its section
                raise InputError(f"{here}: '{line}' names no section")
            if depth > MAX_DEPTH:
                raise InputError(f"{here}: sections nest deeper than {MAX_DEPTH}")
            found = self.locate(words[0], folder, here)
            home, lines = self.library(found, here)
            self.expand(_section(lines, physical(found, self.cwd), words[1].lower()), home, depth + 1)


MAX_DEPTH = 64


def _parse(line):
    match = STATEMENT.match(line)
    if not match:
        return None, None, []
    return match.group(1).lower(), match.group(2), _words(match.group(2))


def _opens(line):
    """Section name that a .lib line opens, or None."""
    keyword, rest, words = _parse(line)
    if keyword == "lib" and len(words) == 1 and not _quoted(rest):
        return words[0].lower()
    return None


def _closes(line):
    return _parse(line)[0] == "endl"


def _section(lines, path, section):
    body = None
    for origin, number, line in lines:
        opened = _opens(line)
        if body is None:
            if opened == section:
                body = []
            continue
        if _closes(line):
            return body
        if opened is not None:
            raise InputError(f"{origin}:{number}: section {section} holds '{line}' before its .endl")
        body.append((origin, number, line))
    if body is None:
        raise InputError(f"{path} has no section {section}")
    raise InputError(f"{path}: section {section} has no .endl")


def _outside(lines):
    """Lines of a deck with its section definitions left out."""
    body = []
    inside = None
    for origin, number, line in lines:
        if inside is None and _opens(line) is not None:
            inside = (origin, number)
        elif inside is not None and _closes(line):
            inside = None
        elif inside is None:
            if _closes(line):
                raise InputError(f"{origin}:{number}: .endl outside any section")
            body.append((origin, number, line))
    if inside is not None:
        raise InputError(f"{inside[0]}:{inside[1]}: section has no .endl")
    return body


def sourcepath():
    """Folders that ngspice 45 searches before any file is read: the working one and its scripts."""
    return [".", str(init_script().parent)]


def model_inputs(lines, folder, search=None):
    """SHA-256 of every file that ngspice opens for these deck lines, run in folder, in reading order.

    Keys are the paths that the file system opens, with the links that a '..'
    climbs out of followed and every other link kept by its own name.
    """
    walk = _Walk(folder, sourcepath() if search is None else search)
    walk.deck(statements("\n".join(lines)))
    return dict(walk.digests)


# -----------------------------------------------------------------------------
# Simulator start-up files
# -----------------------------------------------------------------------------

def osdi_files(spiceinit, folder):
    """Files that osdi lines of a .spiceinit load, relative ones taken from the run folder."""
    paths = []
    for line in spiceinit:
        match = OSDI.match(line.strip())
        if not match:
            continue
        for word in _words(match.group(1)):
            name = os.path.expandvars(word)
            if "$" in name:
                raise InputError(f".spiceinit line '{line.strip()}' holds a variable that is not set: {name}")
            path = Path(physical(name, folder))
            if not path.is_file():
                raise InputError(f".spiceinit line '{line.strip()}' names {path}, which does not exist")
            paths.append(path)
    return paths


def init_script():
    """ngspice's own spinit, found as ngspice finds it."""
    for variable, tail in (("SPICE_SCRIPTS", ("spinit",)), ("SPICE_LIB_DIR", ("scripts", "spinit"))):
        if os.environ.get(variable):
            path = Path(os.environ[variable], *tail)
            if not path.is_file():
                raise InputError(f"{variable} points ngspice at {path}, which does not exist")
            return path
    executable = shutil.which("ngspice")
    if executable is None:
        raise InputError("ngspice is not on PATH")

    # The install prefix holds bin/ngspice and share/ngspice/scripts/spinit
    tried = []
    for binary in (Path(executable), Path(executable).resolve()):
        path = binary.parent.parent / "share" / "ngspice" / "scripts" / "spinit"
        if path.is_file():
            return path
        tried.append(str(path))
    raise InputError(f"cannot find ngspice's spinit beside {executable} (tried {', '.join(tried)})")


CODEMODEL = re.compile(r"^codemodel\s+(\S+)\s*$", re.I)


def started_files(script):
    """The ngspice executable and the code models that its spinit loads."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise InputError("ngspice is not on PATH")
    paths = [Path(executable).resolve()]
    for line in Path(script).read_text(errors="replace").splitlines():
        match = CODEMODEL.match(line.strip())
        if match:
            path = Path(match.group(1))
            if not path.is_file():
                raise InputError(f"{script} loads the code model {path}, which does not exist")
            paths.append(path)
    return paths


def sha256(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


def deck_inputs(model_lines, spiceinit, folder):
    """Every file that a deck with these model lines and .spiceinit reads, with its SHA-256."""
    # The walk searches ngspice's own sourcepath, so a start-up file must not change it
    for line in spiceinit:
        if re.search(r"\bsourcepath\b", line, re.I):
            raise InputError(f".spiceinit line '{line.strip()}' sets sourcepath, which the include walk does not follow")
    files = model_inputs(model_lines, folder)
    script = init_script()
    for path in [*osdi_files(spiceinit, folder), script, *started_files(script)]:
        files.setdefault(str(path), sha256(path))
    return files
