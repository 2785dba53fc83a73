#!/usr/bin/env python3
"""Block benches at the crossings of process, temperature, VIN and passives that the sign-off corners leave out."""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "bench/crossings.toml"
LIMITS = "signoff/gotsag.limits.toml"
PARALLEL = 2

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(.*)$")
MEASURE_TAIL = re.compile(r"^(\s+\w+=\s*\S+)*\s*$")
DECK_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+)", re.IGNORECASE)
DECK_ECHO = re.compile(r"^\s*echo\s+\"?(\w+)\s*=", re.IGNORECASE)


def load_config(path):
    """A configuration with its included files merged, lists joined."""
    path = Path(path)
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    include = config.pop("include", None)
    for name in [include] if isinstance(include, str) else include or []:
        for key, value in load_config(ROOT / name).items():
            if isinstance(value, list):
                config[key] = config.get(key, []) + value
            else:
                config.setdefault(key, value)
    return config


def read_figures(paths):
    """Every value printed as 'name = number' in the given logs, by name, and the lines that could not be read.

    A value that is not a finite number is kept as nan and its line goes to the problems."""
    figures, problems = {}, []
    for path in paths:
        for line in Path(path).read_text(errors="replace").splitlines():
            match = FIGURE.match(line)
            if not match:
                continue
            name, word, tail = match.groups()
            try:
                value = float(word)
            except ValueError:
                value = math.nan
            if not math.isfinite(value) or not MEASURE_TAIL.match(tail):
                problems.append(f"{path}: {name} is not a finite number ('{line.strip()}')")
                value = math.nan
            figures.setdefault(name, []).append(value)
    return figures, problems


def deck_figures(deck):
    """Names that a deck measures or echoes, so that one it never printed is noticed."""
    names = []
    for line in Path(deck).read_text().splitlines():
        match = DECK_MEASURE.match(line) or DECK_ECHO.match(line)
        if match and match.group(1) not in names:
            names.append(match.group(1))
    return names


def limit_rows(limits, bench):
    """Rows of the specification on one bench's figures, by figure name."""
    rows = {}
    for row in limits.get("spec", []):
        prefix, _, figure = row.get("figure", "").partition(".")
        if prefix == bench and "samples" not in row and ("min" in row or "max" in row):
            rows.setdefault(figure, []).append(row)
    return rows


def judge(value, row):
    """'met' or 'missed' for one value against one row.

    A lone max that is met only by a negative value counts as missed, as in signoff."""
    low, high = row.get("min"), row.get("max")
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    if high is not None and low is None and value < 0:
        return "missed"
    return "met"


def run_folder(out, corner, bench):
    return Path(out) / f"{corner}_{bench}"


def log_folder(folder, corner, bench):
    """Logs of one run, in a folder of this script's runs or in the folder of one signoff run."""
    for candidate in (folder / "spec" / bench / corner, folder / f"{corner}_{bench}" / "spec" / bench / corner):
        if candidate.is_dir():
            return candidate
    return folder / "spec" / bench / corner


def read_run(folder, expected, post):
    """Figures of one run and its problems: a missing log, a missing figure, a value that is not a finite number."""
    logs = [folder / "run.log"] + ([folder / "post.log"] if post else [])
    missing = [log for log in logs if not log.is_file()]
    if missing:
        return {}, [f"{log}: no such file" for log in missing]
    figures, problems = read_figures(logs)
    absent = [name for name in expected if name not in figures]
    if not figures:
        problems.append(f"{folder}: the run printed no figure")
    elif absent:
        problems.append(f"{folder}: no figure {', '.join(absent)}")
    return figures, problems


def cell(values, rows):
    """Table text of one figure, and 'met' or 'missed' where a row bears on it."""
    if not values:
        return "missing", None
    text = " / ".join(f"{value:.4g}" for value in values)
    if not rows or not all(math.isfinite(value) for value in values):
        return text, None
    if any(judge(value, row) == "missed" for value in values for row in rows):
        return f"**{text} missed**", "missed"
    return f"{text} met", "met"


def applies(row, corner):
    return "corners" not in row or corner in row["corners"]


def bench_table(bench, results, rows, expected):
    """Markdown table of one bench, a row per corner and a column per figure, and the verdicts in it."""
    names = list(expected)
    for _, _, figures, _ in results:
        names += [name for name in figures if name not in names]

    # a raw measure that the deck also prints scaled, as uds_delay beside uds_delay_ns, is left out of the
    # table to keep it readable; its values are still read and checked
    names = [name for name in names
             if name in rows or not any(other.startswith(name + "_") for other in names)]

    lines = [f"| Corner | {' | '.join(names)} |", "|---" * (len(names) + 1) + "|"]
    verdicts = []
    for corner, label, figures, problems in results:
        if problems and not figures:
            lines.append(f"| {label} | {' | '.join(['error'] * len(names))} |")
            continue
        cells = []
        for name in names:
            judged = [row for row in rows.get(name, []) if applies(row, corner)]
            text, verdict = cell(figures.get(name, []), judged)
            cells.append(text)
            if verdict:
                verdicts.append((bench, label, name, verdict, figures[name]))
        lines.append(f"| {label} | {' | '.join(cells)} |")
    return "\n".join(lines), verdicts


def simulate(config, bench, corner, out):
    folder = run_folder(out, corner, bench)
    command = ["signoff", "sim", config, bench, "--corner", corner, "-j", "1", "--out", os.path.relpath(folder, ROOT)]
    print(" ".join(command), flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    record = Path(out) / "logs" / f"{corner}_{bench}.log"
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        return f"{corner} {bench}: signoff sim exited with {result.returncode} (see {record})\n{tail}"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--limits", default=LIMITS, help="the rows that the figures are held to, and the sign-off corners")
    parser.add_argument("--only", action="append", metavar="BENCH", help="one bench (may be given more than once)")
    parser.add_argument("--corner", action="append", metavar="NAME", help="one corner (may be given more than once)")
    parser.add_argument("--read-only", action="store_true", help="summarise runs already in --out without simulating")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--signoff", metavar="FOLDER", help="runs of the same benches at the sign-off corners, printed beside")
    args = parser.parse_args(argv)

    config = load_config(ROOT / args.config)
    limits = load_config(ROOT / args.limits)
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    corners = [corner["name"] for corner in config.get("corner", [])]
    unknown = [name for name in args.only or [] if name not in benches]
    unknown += [name for name in args.corner or [] if name not in corners]
    if unknown:
        print(f"error: {', '.join(unknown)} is in neither the benches nor the corners of {args.config}", file=sys.stderr)
        return 2
    benches = {name: bench for name, bench in benches.items() if not args.only or name in args.only}
    corners = [name for name in corners if not args.corner or name in args.corner]
    out = ROOT / args.out
    errors = []

    # simulations, longest benches first
    if not args.read_only:
        jobs = [(name, corner) for name, bench in sorted(benches.items(), key=lambda item: -item[1].get("minutes", 0))
                for corner in corners]
        with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
            failures = pool.map(lambda job: simulate(args.config, job[0], job[1], out), jobs)
            errors += [failure for failure in failures if failure]

    # tables
    verdicts = []
    for name, bench in benches.items():
        expected = deck_figures(ROOT / bench["deck"]) if "deck" in bench else []
        expected += [figure for figure in limit_rows(limits, name) if figure not in expected]
        post = "post" in bench
        results = []
        for corner in corners:
            figures, problems = read_run(log_folder(run_folder(out, corner, name), corner, name), expected, post)
            results.append((corner, corner, figures, problems))

        # the same bench at the sign-off corners, where the folder holds it
        if args.signoff:
            signoff_corners = [corner["name"] for corner in limits.get("corner", [])]
            folders = [log_folder(ROOT / args.signoff, corner, name) for corner in signoff_corners]
            if not any(folder.is_dir() for folder in folders):
                print(f"note: {args.signoff} holds no run of {name} at {', '.join(signoff_corners)}")
            else:
                for corner, folder in zip(signoff_corners, folders):
                    figures, problems = read_run(folder, expected, post)
                    results.append((corner, f"{corner} (sign-off)", figures, problems))

        # a figure that one corner printed and another did not
        printed = {figure for _, _, figures, _ in results for figure in figures}
        for _, _, figures, problems in results:
            absent = sorted(printed - set(figures) - set(expected))
            if figures and absent:
                problems.append(f"no figure {', '.join(absent)}")
        for corner, label, _, problems in results:
            errors += [f"{label} {name}: {problem}" for problem in problems]

        table, found = bench_table(name, results, limit_rows(limits, name), expected)
        verdicts += found
        print(f"\n### {name}\n\n{table}")

    # verdicts and errors
    missed = [verdict for verdict in verdicts if verdict[3] == "missed"]
    print()
    for bench, label, figure, _, values in missed:
        print(f"missed: {bench}.{figure} at {label}: {', '.join(f'{value:.4g}' for value in values)}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if not args.read_only:
        print(f"simulation CPU time: {usage.ru_utime + usage.ru_stime:.0f} s")
    print(f"{len(verdicts) - len(missed)} met, {len(missed)} missed, {len(errors)} errors")
    return 1 if errors or missed else 0


if __name__ == "__main__":
    sys.exit(main())
