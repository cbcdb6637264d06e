import re
import sys
from pathlib import Path

# accuracy gates are never waived: a project row that names one fails CI, unless it lists what a gate left
# out of a written library, with its measured error, which is how a miss stands until it passes
GATE_WORDS = re.compile(r"median|unseen|timed path|off.grid|between points", re.I)
LEFT_OUT = re.compile(r"^left out of the (product library|reference library|predicted libraries)\b")
ROW = re.compile(r"^(?P<key>[A-Za-z0-9_.*-]+(?::[^\s]+)+)\s+(?P<reason>\S.*)$")


class PendingError(Exception):
    pass


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise PendingError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        match = ROW.match(line.strip())
        if not match:
            raise PendingError(f"{path}:{number}: not a row with a key and a reason: {line.strip()}")
        rows.append((match.group("key"), match.group("reason")))
    return rows


def recorded_error(reason, label):
    """The signed error that a listed miss's reason records after its label, as a fraction: 'report_power
    +15.84%' with label 'report_power' gives 0.1584. A reason that gives it other than once fails."""
    found = re.findall(rf"(?<![\w-]){re.escape(label)} ([+-]\d+(?:\.\d+)?)%", reason)
    if len(found) != 1:
        raise PendingError(f"the row's reason gives '{label} +N.NN%' {len(found)} times, not once: {reason}")
    return float(found[0]) / 100


def gate_rows(rows):
    """The project's own rows that name an accuracy gate; signoff judges the rows of its configurations."""
    return [(key, reason) for key, reason in rows
            if key.startswith("ill:") and (GATE_WORDS.search(key) or GATE_WORDS.search(reason))
            and not LEFT_OUT.match(reason)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    path = argv[0] if argv else "signoff/pending"
    try:
        rows = read_pending(path)
    except PendingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{path}: {len(rows)} open rows")
    for key, reason in rows:
        print(f"  {key:44s} {reason}")
    gates = gate_rows(rows)
    for key, _ in gates:
        print(f"error: {key} names an accuracy gate, which can't stand on the pending list", file=sys.stderr)
    return 1 if gates else 0


if __name__ == "__main__":
    sys.exit(main())
