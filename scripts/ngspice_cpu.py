#!/usr/bin/env python3
"""CPU time of the calling ngspice"""

import argparse
import os
import sys


class CpuError(Exception):
    pass


def read_stat(text):
    """Name, parent pid and user plus system clock ticks of a /proc/PID/stat line."""
    # the name sits in parentheses and may itself hold spaces or parentheses
    opened, closed = text.find("("), text.rfind(")")
    if opened < 0 or closed < opened:
        raise CpuError(f"not a stat line: {text[:60]!r}")
    name = text[opened + 1:closed]
    fields = text[closed + 1:].split()
    if len(fields) < 13:
        raise CpuError(f"stat line of {name} is short: {len(fields)} fields after the name")
    try:
        parent, user, system = int(fields[1]), int(fields[11]), int(fields[12])
    except ValueError:
        raise CpuError(f"stat line of {name} holds a field that is not a number") from None
    return name, parent, user + system


def ancestor_ticks(pid, name="ngspice", proc="/proc", depth=4):
    """Clock ticks of the nearest ancestor of pid (itself included) whose name is name."""
    for _ in range(depth):
        try:
            with open(os.path.join(proc, str(pid), "stat")) as handle:
                found, parent, ticks = read_stat(handle.read())
        except OSError as error:
            raise CpuError(f"cannot read the stat of process {pid}: {error}") from None
        if found == name:
            return ticks
        pid = parent
    raise CpuError(f"no {name} among the {depth} nearest ancestors")


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the CPU minutes of the ngspice that runs this command")
    parser.add_argument("--name", default="bench_cpu_minutes")
    arguments = parser.parse_args(argv)

    # walk up from the shell that ngspice started
    ticks = ancestor_ticks(os.getppid())
    print(f"{arguments.name} = {ticks / os.sysconf('SC_CLK_TCK') / 60:.3f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except CpuError as error:
        sys.exit(f"ngspice_cpu: {error}")
