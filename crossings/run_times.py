#!/usr/bin/env python3
"""Longest simulation run of a signoff folder"""

import argparse
import sys
from pathlib import Path


class RunTimeError(Exception):
    pass


def runs(folder):
    """(place, seconds) of every simulation run under folder, longest first."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunTimeError(f"{folder} is not a folder")

    # find every run by the command line that signoff writes as it starts one
    found = []
    for command in sorted(folder.rglob("run.log.cmd")):
        log = command.with_name("run.log")
        if not log.is_file():
            raise RunTimeError(f"{command.parent} holds run.log.cmd but no run.log")

        # time each run from its command line to the last line of its log
        seconds = log.stat().st_mtime - command.stat().st_mtime
        if seconds < 0:
            raise RunTimeError(f"{log} is older than its run.log.cmd")
        found.append((place(command.parent.relative_to(folder)), seconds))

    if not found:
        raise RunTimeError(f"{folder} holds no run folder (no run.log.cmd below it)")
    return sorted(found, key=lambda run: -run[1])


def place(path):
    """'bench at corner' for spec/BENCH/RUN, with anything before spec in front."""
    parts = path.parts
    if "spec" not in parts:
        return str(path)
    index = len(parts) - 1 - parts[::-1].index("spec")
    head, tail = parts[:index], parts[index + 1:]
    if len(tail) < 2:
        return str(path)
    text = f"{tail[0]} at {'/'.join(tail[1:])}"
    return f"{'/'.join(head)}: {text}" if head else text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a signoff run or sim folder, for example build/signoff/kilna")
    parser.add_argument("--top", type=int, default=1, help="how many of the longest runs to print")
    arguments = parser.parse_args()

    # read the run folders
    print(f"run times: reading {arguments.folder}", flush=True)
    try:
        found = runs(arguments.folder)
    except (OSError, RunTimeError) as error:
        print(f"run times: error: {error}", file=sys.stderr)
        return 1

    # print the longest
    total = sum(seconds for _, seconds in found)
    print(f"run times: {len(found)} run{'s' if len(found) > 1 else ''}, {total:.0f} s of simulation in all")
    for where, seconds in found[:arguments.top]:
        print(f"longest run: {where}, {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
