"""The open-items list: printed by CI, and refused where it holds a row that may not be open."""

import re
from pathlib import Path

# signoff's accuracy checks, which a models library may never leave pending
SIGNOFF_ACCURACY = {"arcs", "reference"}
OWN_ACCURACY = "ogive:check:"
UNBUILT = "ogive:build:"

# a part left out of the written library: a corner, or a cell at a corner
LEFT_OUT = re.compile(r"[^:\s]+:liberty:(?:[A-Za-z]\w*/)?(?:typ|slow|fast)_\w+/present")
# an arc left out of the written library, which the project lists under a key of its own
ARC_LEFT_OUT = re.compile(r"ogive:arc:[A-Za-z]\w*/(?:typ|slow|fast)_\w+/\w+/unconditional")


class PendingError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = re.fullmatch(r"(\S+)\s+(\S.*)", line.strip())
        if not match or match.group(1).count(":") < 1:
            raise PendingError(f"{path}:{number}: expected a key and a reason: {line!r}")
        rows.append((match.group(1), match.group(2)))
    return rows


def _accuracy(key):
    parts = key.split(":")
    if key.startswith("ogive:"):
        return key.startswith(OWN_ACCURACY)
    return parts[1] in SIGNOFF_ACCURACY


def refused(rows):
    """Rows that may not stand open, each with the reason.

    Open may be: a part left out of the library, an arc left out with its measured miss, a
    'tool:' row on a key that is no accuracy check, and an unbuilt part of the project whose
    reason says so.
    """
    found = []
    for key, reason in rows:
        if _accuracy(key):
            found.append((key, "an accuracy check fails CI when missed; it can't be pending"))
        elif reason.startswith("tool:") or LEFT_OUT.fullmatch(key):
            continue
        elif ARC_LEFT_OUT.fullmatch(key):
            if not reason.lower().startswith("left out"):
                found.append((key, "a left-out arc's reason must start with 'left out'"))
        elif key.startswith(UNBUILT):
            if not reason.lower().startswith("not built"):
                found.append((key, "an unbuilt part's reason must start with 'not built'"))
        elif key.startswith("ogive:"):
            found.append((key, "the project's own rows are ogive:build: rows and left-out "
                               "arcs (ogive:arc:CELL/CORNER/PIN/unconditional)"))
        else:
            found.append((key, "a signoff item may be open only as a part left out "
                               "(NAME:liberty:CORNER/present or NAME:liberty:CELL/CORNER/present) "
                               "or with a 'tool:' reason"))
    return found


def main(path="signoff/pending"):
    rows = read(path)
    print(f"{path}: {len(rows)} open items")
    for key, reason in rows:
        print(f"  {key:44s} {reason}")
    bad = refused(rows)
    for key, why in bad:
        print(f"REFUSED {key}: {why}")
    return 1 if bad else 0
