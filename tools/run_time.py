#!/usr/bin/env python3
"""Sum the time of every tool run under sign-off folders, in core-minutes."""

import argparse
import sys
from pathlib import Path


class RunTimeError(Exception):
    pass


def run_seconds(command_file):
    """Time from a run's command file to the last write of its log."""
    log = command_file.with_suffix("")
    if not log.is_file():
        raise RunTimeError(f"{command_file}: no log beside it, so the run never ended")
    seconds = log.stat().st_mtime - command_file.stat().st_mtime
    if seconds < 0:
        raise RunTimeError(f"{log}: written before its command file")
    return seconds


def folder_seconds(folder):
    """Number of runs and their summed seconds under one folder."""
    if not folder.is_dir():
        raise RunTimeError(f"{folder}: no such folder")
    commands = sorted(folder.rglob("*.log.cmd"))
    if not commands:
        raise RunTimeError(f"{folder}: no runs")
    return len(commands), sum(run_seconds(path) for path in commands)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", type=Path, help="sign-off folders, such as build/signoff/nowel")
    args = parser.parse_args(argv)

    try:
        totals = [(folder, *folder_seconds(folder)) for folder in args.folders]
    except RunTimeError as error:
        print(f"run_time: {error}", file=sys.stderr)
        return 1

    for folder, count, seconds in totals:
        print(f"{folder.name}: {count} runs, {seconds / 60:.1f} core-minutes")
    runs = sum(count for _, count, _ in totals)
    minutes = sum(seconds for _, _, seconds in totals) / 60
    print(f"all: {runs} runs, {minutes:.1f} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
