#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py  logic bench: self-checking cases and the reset test
# ----------------------------------------------------------------------------
"""Builds both Icarus benches, runs them and prints their figures.

Exits non-zero when a build or a run fails, or when a bench's output lacks
a figure, repeats one, or disagrees with its own case lines."""

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURE = re.compile(r"^(\w+) = (-?\d+)\s*$")
CASE = re.compile(r"^case\s+(\S+)\s+(PASS|FAIL)\b")


class BenchError(Exception):
    pass


def figures(text, names):
    """The integer figures `names` from a bench's output, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    return found


def case_figures(text):
    """failures and cases, held against the bench's own PASS and FAIL lines."""
    found = figures(text, ["failures", "cases"])
    results = [match.group(2) for match in map(CASE.match, text.splitlines()) if match]
    if len(results) != found["cases"]:
        raise BenchError(f"cases = {found['cases']} but {len(results)} case lines")
    if results.count("FAIL") != found["failures"]:
        raise BenchError(f"failures = {found['failures']} but {results.count('FAIL')} FAIL lines")
    return found


def run(command):
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, text=True)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}:\n{result.stdout[-2000:]}")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic.")
    sources = ["-c", "model/sources.f"]
    logic_image = os.path.join(folder, "logic.vvp")
    reset_image = os.path.join(folder, "reset.vvp")

    print("logic bench: building", file=sys.stderr)
    run(["iverilog", "-g2012", "-o", logic_image] + sources + ["tb/logic_tb.sv"])
    run(["iverilog", "-g2012", "-o", reset_image, "-c", "model/sources.f", "tb/reset_tb.sv"])

    print("logic bench: cases", file=sys.stderr)
    text = run(["vvp", "-n", logic_image, "+defaults=model/params_default.txt"])
    sys.stdout.write("".join(line + "\n" for line in text.splitlines()
                             if CASE.match(line) or line.startswith("  ")))
    cases = case_figures(text)

    print("logic bench: reset test", file=sys.stderr)
    reset = figures(run(["vvp", "-n", reset_image]), ["reset_unknown_outputs"])

    print(f"failures = {cases['failures']}")
    print(f"cases = {cases['cases']}")
    print(f"reset_unknown_outputs = {reset['reset_unknown_outputs']}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
