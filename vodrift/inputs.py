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
    """Logical lines as (line number, text), continuations joined and comments dropped."""
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and found:
            found[-1] = (found[-1][0], found[-1][1] + " " + line[1:].strip())
        else:
            found.append((number, line))
    return found


# -----------------------------------------------------------------------------
# Include graph
# -----------------------------------------------------------------------------

class _Walk:
    def __init__(self):
        self.digests = {}
        self.texts = {}
        self.done = set()

    def load(self, path, where):
        if path not in self.texts:
            try:
                data = path.read_bytes()
            except FileNotFoundError:
                raise InputError(f"{where} names {path}, which does not exist") from None
            except IsADirectoryError:
                raise InputError(f"{where} names {path}, which is a folder") from None
            self.digests[path] = hashlib.sha256(data).hexdigest()
            self.texts[path] = statements(data.decode(errors="replace"))
        return self.texts[path]

    def follow(self, number, line, folder, where, in_section):
        match = STATEMENT.match(line)
        if not match:
            return
        keyword, rest = match.group(1).lower(), match.group(2)
        words = _words(rest)
        here = f"{where}:{number}" if number else where
        if keyword in ("include", "inc"):
            if not words:
                raise InputError(f"{here}: '{line}' names no file")
            self.read(self.resolve(words[0], folder), None, here)
        elif keyword == "lib":
            if len(words) < 2:
                # Inside a section or a deck, .lib can only name a file and its section
                if in_section or _quoted(rest) or not words:
                    raise InputError(f"{here}: '{line}' names no section")
                return
            self.read(self.resolve(words[0], folder), words[1].lower(), here)

    @staticmethod
    def resolve(name, folder):
        path = Path(os.path.expanduser(name))
        return Path(os.path.normpath(path if path.is_absolute() else folder / path))

    def read(self, path, section, where):
        lines = self.load(path, where)
        if (path, section) in self.done:
            return
        self.done.add((path, section))
        body = self.section(lines, path, section) if section else self.outside(lines, path)
        for number, line in body:
            self.follow(number, line, path.parent, str(path), section is not None)

    @staticmethod
    def _opens(line):
        """Section name that a .lib line opens, or None."""
        match = STATEMENT.match(line)
        if not match or match.group(1).lower() != "lib":
            return None
        words = _words(match.group(2))
        if len(words) == 1 and not _quoted(match.group(2)):
            return words[0].lower()
        return None

    @staticmethod
    def _closes(line):
        match = STATEMENT.match(line)
        return bool(match) and match.group(1).lower() == "endl"

    def section(self, lines, path, section):
        body = None
        for number, line in lines:
            opened = self._opens(line)
            if body is None:
                if opened == section:
                    body = []
                continue
            if self._closes(line):
                return body
            if opened is not None:
                raise InputError(f"{path}:{number}: section {section} holds '{line}' before its .endl")
            body.append((number, line))
        if body is None:
            raise InputError(f"{path} has no section {section}")
        raise InputError(f"{path}: section {section} has no .endl")

    def outside(self, lines, path):
        """Statements of a whole included file, section definitions left out."""
        body = []
        inside = None
        for number, line in lines:
            if inside is None and self._opens(line) is not None:
                inside = number
            elif inside is not None and self._closes(line):
                inside = None
            elif inside is None:
                if self._closes(line):
                    raise InputError(f"{path}:{number}: .endl outside any section")
                body.append((number, line))
        if inside is not None:
            raise InputError(f"{path}:{inside}: section has no .endl")
        return body


def model_inputs(lines, folder):
    """SHA-256 of every file that .lib and .include lines read, by path, in reading order."""
    walk = _Walk()
    for number, line in statements("\n".join(lines)):
        walk.follow(0, line, Path(folder), "model line " + repr(line), True)
    return {str(path): digest for path, digest in walk.digests.items()}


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
            path = _Walk.resolve(name, Path(folder))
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
    files = model_inputs(model_lines, folder)
    script = init_script()
    for path in [*osdi_files(spiceinit, folder), script, *started_files(script)]:
        files.setdefault(str(path), sha256(path))
    return files
