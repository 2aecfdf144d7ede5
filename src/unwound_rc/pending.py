"""The pending list that CI prints."""

import sys
from pathlib import Path

# an accuracy gate never stands on the list
ACCURACY_PREFIXES = ("unwound:arcs", "unwound:reference", "unwound:spec:stage_", "unwound:spec:ring",
                     "unwound:spec:reduction_delay", "unwound:spec:reduction_playback")


class PendingError(Exception):
    pass


def read_pending(path):
    """Rows of the list as (key, reason); a row without a reason is refused."""
    path = Path(path)
    if not path.exists():
        raise PendingError(f"pending list not found: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2 or not parts[1].strip():
            raise PendingError(f"{path}:{number}: row has no reason: {line.strip()}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def accuracy_rows(rows):
    return [(key, reason) for key, reason in rows if key.startswith(ACCURACY_PREFIXES)]


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    path = arguments[0] if arguments else "signoff/pending"
    try:
        rows = read_pending(path)
    except PendingError as error:
        print(f"pending: {error}")
        return 1

    # print the list whole
    print(f"pending: {len(rows)} rows in {path}")
    for key, reason in rows:
        print(f"  {key:<44} {reason}")

    # refuse rows that name an accuracy check
    refused = accuracy_rows(rows)
    for key, _ in refused:
        print(f"pending: {key} names an accuracy check, which may not stand on the list")
    return 1 if refused else 0


if __name__ == "__main__":
    sys.exit(main())
