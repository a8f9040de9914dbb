#!/usr/bin/env python3
"""Time of each bench in a sign-off run, from its run folders, and core-seconds per simulated microsecond."""

import re
import sys
from pathlib import Path

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def simulated(deck):
    """Stop time of the deck's transient, in seconds, or None where the deck runs several (a search), whose sum the deck
    alone does not tell."""
    matches = re.findall(r"(?im)^\s*\.?tran\s+\S+\s+([\d.]+(?:e-?\d+)?)([fpnum]?)", deck)
    if not matches:
        raise ValueError("no tran line")
    if len(matches) > 1:
        return None
    value, prefix = matches[0]
    return float(value) * UNITS[prefix.lower()]


def collect(folder):
    rows = {}
    for deck in sorted(Path(folder).glob("*/*/run.sp")):
        log = deck.with_name("run.log")
        if not log.exists():
            raise ValueError(f"{deck.parent} has no run.log")
        seconds = log.stat().st_mtime - deck.stat().st_mtime
        runs, total, span = rows.get(deck.parent.parent.name, (0, 0.0, 0.0))
        stop = simulated(deck.read_text(errors="replace"))
        span = None if stop is None or span is None else span + stop
        rows[deck.parent.parent.name] = (runs + 1, total + seconds, span)
    if not rows:
        raise ValueError(f"no runs under {folder}")
    return rows


def main(arguments):
    if len(arguments) != 1:
        print("usage: bench_times.py SPEC_FOLDER", file=sys.stderr)
        return 2
    try:
        rows = collect(arguments[0])
    except (OSError, ValueError) as error:
        print(f"bench_times.py: {error}", file=sys.stderr)
        return 1
    print("| bench | runs | simulated us | core-seconds | core-seconds per us |")
    print("|---|---|---|---|---|")
    for bench, (runs, total, span) in rows.items():
        if span is None:
            print(f"| {bench} | {runs} | several transients a run | {total:.0f} | |")
        else:
            print(f"| {bench} | {runs} | {span * 1e6:.2f} | {total:.0f} | {total / (span * 1e6):.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
