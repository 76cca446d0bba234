# -----------------------------------------------------------------------------
# tests/test_pending.py : shape of the list of unmet figures
# -----------------------------------------------------------------------------

import re
from pathlib import Path

PENDING = Path(__file__).parent.parent / "signoff" / "pending"
ROW = re.compile(r"^(\S+)  (\S.*)$")

# Items that the specification names for later releases, by the words of their rows
LATER = {
    "vodrift:arc:recovery_removal": "recovery and removal",
    "vodrift:variability:path_monte_carlo": "gate-level Monte Carlo correlated across a timed path",
}


def _rows():
    rows = {}
    for number, line in enumerate(PENDING.read_text().splitlines(), 1):
        match = ROW.match(line)
        assert match, f"signoff/pending:{number} is no row of a name, two spaces and a reason: {line!r}"
        assert match.group(1) not in rows, f"signoff/pending:{number} repeats {match.group(1)}"
        rows[match.group(1)] = match.group(2)
    return rows


def test_every_row_names_one_item_and_its_reason():
    assert _rows()


def test_items_of_later_releases_stand_on_the_list():
    rows = _rows()
    for name, words in LATER.items():
        assert name in rows and words in rows[name], name
