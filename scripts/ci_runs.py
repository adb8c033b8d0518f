#!/usr/bin/env python3
"""Runs that a full sign-off makes of each bench, as signoff counts them.

usage: python3 scripts/ci_runs.py signoff/NAME.toml ...

A row runs at its corners (every corner where it names none), at each combination of its
held conditions (at), and at each of its samples, where a row with samples and no corners
runs at the typical corner. Rows of one bench share a run where corner, conditions and
sample agree. A planted fault with fails = "spec:ROW" runs that row again on the patched
project. Prints one line a bench: configuration, bench, runs, fault reruns.
"""
import itertools
import sys
import tomllib
from pathlib import Path


def load(path):
    settings = tomllib.loads(Path(path).read_text())
    merged = {}
    if "include" in settings:
        merged = load(settings["include"])
    for key, value in settings.items():
        if key == "include":
            continue
        merged[key] = merged.get(key, []) + value if isinstance(value, list) and key in merged else value
    return merged


def points(row, corners, typical):
    names = row.get("corners") or ([typical] if row.get("samples") else corners)
    held = {name: value if isinstance(value, list) else [value] for name, value in sorted(row.get("at", {}).items())}
    seeds = list(range(1, row.get("samples", 0) + 1)) or [None]
    return {(row["figure"].rpartition(".")[0], corner, tuple(zip(held, values)), seed)
            for corner in names for values in itertools.product(*held.values()) for seed in seeds}


def main(paths):
    for path in paths:
        settings = load(path)
        corners = [corner["name"] for corner in settings["corner"]]
        typical = next(corner["name"] for corner in settings["corner"]
                       if corner["process"] == "tt" and corner.get("res", "typ") == "typ" and corner.get("cap", "typ") == "typ")
        rows = {row["name"]: row for row in settings.get("spec", []) if row.get("figure")}
        runs = set().union(*(points(row, corners, typical) for row in rows.values()))
        faults = {}
        for fault in settings.get("fault", []):
            if fault.get("fails", "").startswith("spec:"):
                for run in points(rows[fault["fails"][5:]], corners, typical):
                    faults[run[0]] = faults.get(run[0], 0) + 1
        benches = sorted({run[0] for run in runs})
        for bench in benches:
            print(f"{path} {bench} {sum(run[0] == bench for run in runs)} {faults.get(bench, 0)}")


if __name__ == "__main__":
    main(sys.argv[1:])
