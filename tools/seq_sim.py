#!/usr/bin/env python3
"""Run the sequencer's testbench or reset test in Icarus and print its figure."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "nowel_seq.sv"]

TESTS = {
    "bench": ("nowel_seq_tb", ROOT / "bench" / "seq" / "nowel_seq_tb.sv"),
    "reset": ("nowel_seq_reset_tb", ROOT / "bench" / "seq" / "nowel_seq_reset_tb.sv"),
}

SUMMARY_FIELDS = {
    "nowel_seq_tb": ("checks", "mismatches", "uncovered"),
    "nowel_seq_reset_tb": ("checks", "unknown_outputs", "known_before_reset", "never_valid"),
}


class SequencerError(Exception):
    pass


def read_summary(text, top):
    """The fields of the testbench's one summary line, as integers."""
    fields = SUMMARY_FIELDS[top]
    lines = [line for line in text.splitlines() if line.startswith(f"{top} summary:")]
    if len(lines) != 1:
        raise SequencerError(f"{top}: expected one summary line, found {len(lines)}")
    pattern = rf"{top} summary:" + "".join(rf" {name} (\d+)" for name in fields) + r"\s*"
    match = re.fullmatch(pattern, lines[0])
    if match is None:
        raise SequencerError(f"{top}: unreadable summary line: {lines[0]!r}")
    return dict(zip(fields, map(int, match.groups())))


def bench_failures(summary):
    """Mismatches against the reference model plus coverage bins that the run never reached."""
    if summary["checks"] == 0:
        raise SequencerError("nowel_seq_tb: the testbench made no checks")
    return summary["mismatches"] + summary["uncovered"]


def reset_unknowns(summary):
    if summary["checks"] == 0:
        raise SequencerError("nowel_seq_reset_tb: the reset test made no checks")
    if summary["known_before_reset"]:
        raise SequencerError("nowel_seq_reset_tb: outputs were known before reset, so the test "
                             "did not start from an unknown state")
    if summary["never_valid"]:
        raise SequencerError(f"nowel_seq_reset_tb: flag_valid never rose after the release in "
                             f"{summary['never_valid']} cases with the clock running, so the test "
                             "saw only the reset value")
    return summary["unknown_outputs"]


def simulate(top, sources, folder):
    """Compile and run one testbench; its log is kept in the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / f"{top}.vvp"
    compile_command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(program), *map(str, sources)]
    steps = [("compile", compile_command), ("simulation", ["vvp", "-n", str(program)])]

    for step, command in steps:
        try:
            result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        except FileNotFoundError as error:
            raise SequencerError(f"{top}: {error}") from error
        (folder / f"{top}.{step}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise SequencerError(f"{top}: {step} failed ({result.returncode}):\n"
                                 + (result.stdout + result.stderr)[-2000:])
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("test", choices=TESTS)
    parser.add_argument("--rtl", type=Path, action="append", help="RTL in place of rtl/nowel_seq.sv")
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR, else build/seq_TEST)")
    args = parser.parse_args(argv)

    top, testbench = TESTS[args.test]
    folder = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / f"seq_{args.test}")
    try:
        sources = [path.resolve() for path in [testbench, *(args.rtl or RTL)]]
        output = simulate(top, sources, folder.resolve())
        summary = read_summary(output, top)
        if args.test == "bench":
            figure = f"failures = {bench_failures(summary)}"
        else:
            figure = f"unknown_outputs = {reset_unknowns(summary)}"
    except SequencerError as error:
        print(error, file=sys.stderr)
        return 1

    print(output, end="")
    print(figure)
    return 0


if __name__ == "__main__":
    sys.exit(main())
