#!/usr/bin/env python3
"""Reset test of the serial test port in Icarus: compiles the port with its testbench, runs it and
prints the count of outputs left unknown under reset."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "test_port_reset.sv"
COUNTS = ("checks", "setup_errors", "wrong_outputs", "unknown_outputs")
DONE = "reset test done"


class ResetTestError(Exception):
    pass


def parse_log(text):
    """Counts from the testbench's closing lines, each exactly once and followed by the end marker."""
    lines = text.splitlines()
    if DONE not in lines:
        raise ResetTestError("the testbench did not reach its end")
    counts = {}
    for line in lines[:lines.index(DONE)]:
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if not match or match.group(1) not in COUNTS:
            continue
        name, value = match.groups()
        if name in counts:
            raise ResetTestError(f"{name} is reported twice")
        if not re.fullmatch(r"\d+", value):
            raise ResetTestError(f"{name} is not a count: {value!r}")
        counts[name] = int(value)
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise ResetTestError("no line for " + ", ".join(missing))
    if counts["checks"] == 0:
        raise ResetTestError("the testbench checked nothing")
    if counts["setup_errors"]:
        raise ResetTestError(f"{counts['setup_errors']} steps could not put the port in test mode ahead of a reset")
    if counts["unknown_outputs"] > 3:
        raise ResetTestError(f"{counts['unknown_outputs']} unknown outputs of 3")
    return counts


def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout)
        raise ResetTestError(f"{command[0]} exited with {result.returncode}, see {log}")
    return result.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "test_port.sv")
    arguments = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "reset").resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        run(["iverilog", "-g2012", "-Wall", "-o", "reset.vvp", str(arguments.rtl.resolve()), str(BENCH)],
            folder / "iverilog.log", folder)
        counts = parse_log(run(["vvp", "-n", "reset.vvp"], folder / "vvp.log", folder))
    except (ResetTestError, OSError) as error:
        print(f"reset_test: {error}", file=sys.stderr)
        return 1

    print(f"unknown_outputs = {counts['unknown_outputs']}")
    print(f"wrong_outputs = {counts['wrong_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
