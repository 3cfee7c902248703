import re
import sys
from pathlib import Path

import numpy as np

from .model import CUTOFF_HZ

FIGURE = re.compile(r"^(\w+) = (\S+)$")
COLUMNS = ("fc_untrimmed_hz", "code_found", "fc_trimmed_hz")


class RecordError(RuntimeError):
    pass


def figures(text):
    """The `name = value` lines that a bench prints."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                raise RecordError(f"unreadable value in line {line.strip()!r}") from None
            if match.group(1) in found or not np.isfinite(value):
                raise RecordError(f"line {line.strip()!r} is repeated or not finite")
            found[match.group(1)] = value
    return found


def samples(folder, corner, expected):
    """One row of COLUMNS for each sample folder of the model bench."""
    runs = sorted(Path(folder).glob(f"spec/model/{corner}_sample_*"),
                  key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if len(runs) != expected:
        raise RecordError(f"found {len(runs)} sample folders under {folder}, expected {expected}")
    rows = []
    for run in runs:
        log = run / "command.log"
        if not log.is_file():
            raise RecordError(f"{log} is missing")
        printed = figures(log.read_text())
        missing = [name for name in COLUMNS if name not in printed]
        if missing:
            raise RecordError(f"{log} lacks {', '.join(missing)}")
        rows.append([int(run.name.rsplit("_", 1)[1])] + [printed[name] for name in COLUMNS])
    return np.array(rows)


def summary(rows):
    low, high = CUTOFF_HZ
    untrimmed, trimmed = rows[:, 1], rows[:, 3]
    inside = (trimmed >= low) & (trimmed <= high)
    lines = [f"samples = {len(rows)}",
             f"yield_pct = {100 * inside.mean():.4g}"]
    for name, values in (("untrimmed", untrimmed), ("trimmed", trimmed)):
        lines += [f"{name}_mean_hz = {values.mean():.5g}",
                  f"{name}_sigma_pct = {100 * values.std(ddof=1) / values.mean():.4g}",
                  f"{name}_min_hz = {values.min():.5g}",
                  f"{name}_max_hz = {values.max():.5g}"]
    for row in rows[~inside]:
        lines.append(f"outside: sample {int(row[0])} code {int(row[2])} at {row[3]:.2f} Hz")
    return lines


def main(folder="build/yield", corner="ss_cold", expected=200):
    try:
        rows = samples(folder, corner, int(expected))
    except (RecordError, OSError) as error:
        print(f"yield record failed: {error}", file=sys.stderr)
        sys.exit(1)
    header = "sample," + ",".join(COLUMNS)
    np.savetxt(Path(folder) / "yield.csv", rows, delimiter=",", header=header, comments="",
               fmt=["%d", "%.6g", "%d", "%.6g"])
    print("\n".join(summary(rows)))


if __name__ == "__main__":
    main(*sys.argv[1:])
