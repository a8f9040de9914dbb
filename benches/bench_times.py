#!/usr/bin/env python3
"""Time of each bench in a sign-off run and the whole circuit's simulated time against the CI budget."""

import re
import sys
from pathlib import Path

# CI budget of whole-circuit transient, in seconds of simulated time
TOTAL_BUDGET = 40e-6
RUN_BUDGET = 1.2e-6

# Rounding slack when a sum of stop times is compared with a budget
SLACK = 1e-9

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12, "": 1.0}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*$", re.IGNORECASE)


class TimeError(ValueError):
    pass


def logical_lines(deck):
    """The deck's lines with continuation lines joined to the line they continue."""
    lines = []
    for line in deck.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def value(word):
    match = NUMBER.match(word)
    if not match:
        raise TimeError(f"'{word}' is no time")
    return float(match.group(1)) * UNITS[(match.group(2) or "").lower()]


def simulated(deck):
    """Stop time of the deck's transient in seconds, or None where it runs none or several (a search), whose sum the
    deck alone does not tell."""
    stops = []
    for line in logical_lines(deck):
        words = line.split()
        if words and words[0].lower() in ("tran", ".tran"):
            if len(words) < 3:
                raise TimeError(f"'{line.strip()}' has no stop time")
            stops.append(value(words[2]))
    return stops[0] if len(stops) == 1 else None


def whole_circuit(deck):
    """True where the deck instantiates the whole regulator."""
    for line in logical_lines(deck):
        words = line.split()
        if words and words[0][0] in "xX" and "sawreg_top" in (word.lower() for word in words[1:]):
            return True
    return False


def runs(folder):
    """(bench, run, core-seconds, stop time or None, whole circuit) of every run.sp under the spec folder, the command
    benches' own sub-runs included."""
    folder = Path(folder)
    found = []
    for deck in sorted(folder.rglob("run.sp")):
        parts = deck.relative_to(folder).parts
        if len(parts) < 3:
            raise TimeError(f"{deck} lies outside any bench's run folder")
        name = "/".join(parts[1:-1])
        log = deck.with_name("run.log")
        if not log.exists():
            raise TimeError(f"{parts[0]}/{name} has no run.log")
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        if seconds < 0:
            raise TimeError(f"{parts[0]}/{name}: run.log is older than run.sp")
        text = deck.read_text(errors="replace")
        whole = whole_circuit(text)
        try:
            stop = simulated(text)
        except TimeError as error:
            raise TimeError(f"{parts[0]}/{name}: {error}") from error
        if whole and stop is None:
            raise TimeError(f"{parts[0]}/{name} simulates the whole circuit in other than one transient, so its "
                            f"simulated time cannot be read")
        found.append((parts[0], name, seconds, stop, whole))
    if not found:
        raise TimeError(f"no runs under {folder}")
    return found


def collect(folder):
    """Per bench: runs, core-seconds, whole-circuit runs, their simulated time and their core-seconds."""
    rows = {}
    for bench, _, seconds, stop, whole in runs(folder):
        count, total, whole_count, span, whole_seconds = rows.get(bench, (0, 0.0, 0, 0.0, 0.0))
        if whole:
            whole_count, span, whole_seconds = whole_count + 1, span + stop, whole_seconds + seconds
        rows[bench] = (count + 1, total + seconds, whole_count, span, whole_seconds)
    return rows


def longest(found):
    """The whole-circuit run with the latest stop time, as (bench/run, stop), or None; the first found wins a tie."""
    best = None
    for bench, name, _, stop, whole in found:
        if whole and (best is None or stop > best[1]):
            best = (f"{bench}/{name}", stop)
    return best


def main(arguments):
    if len(arguments) != 1:
        print("usage: bench_times.py SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        found = runs(arguments[0])
        rows = collect(arguments[0])
    except (OSError, TimeError) as error:
        print(f"bench_times.py: {error}", file=sys.stderr)
        return 1

    print("| bench | runs | core-seconds | whole-circuit runs | whole-circuit us | core-seconds per us |")
    print("|---|---|---|---|---|---|")
    for bench, (count, total, whole_count, span, whole_seconds) in rows.items():
        if whole_count:
            print(f"| {bench} | {count} | {total:.0f} | {whole_count} | {span * 1e6:.2f} | "
                  f"{whole_seconds / (span * 1e6):.0f} |")
        else:
            print(f"| {bench} | {count} | {total:.0f} | 0 | | |")

    span = sum(row[3] for row in rows.values())
    whole_count = sum(row[2] for row in rows.values())
    runs_word = "run" if whole_count == 1 else "runs"
    print(f"\nwhole-circuit transient: {span * 1e6:.2f} us in {whole_count} {runs_word}, budget {TOTAL_BUDGET * 1e6:g} us")
    status = 0
    if span > TOTAL_BUDGET * (1 + SLACK):
        print(f"bench_times.py: the whole circuit's {span * 1e6:.2f} us exceed the budget of "
              f"{TOTAL_BUDGET * 1e6:g} us", file=sys.stderr)
        status = 1
    best = longest(found)
    if best is None:
        print("bench_times.py: no run simulates the whole circuit", file=sys.stderr)
        status = 1
    else:
        name, stop = best
        print(f"longest whole-circuit run: {stop * 1e6:.2f} us ({name}), budget {RUN_BUDGET * 1e6:g} us")
        over = [f"{bench}/{run} ({stop * 1e6:.2f} us)" for bench, run, _, stop, whole in found
                if whole and stop > RUN_BUDGET * (1 + SLACK)]
        if over:
            print(f"bench_times.py: runs longer than {RUN_BUDGET * 1e6:g} us: {', '.join(over)}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
