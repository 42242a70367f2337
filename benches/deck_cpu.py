#!/usr/bin/env python3
"""CPU seconds of the ngspice process that runs this script, for a deck's backquoted echo."""

import os
import sys
from pathlib import Path


def stat_fields(path):
    """The fields of a /proc stat file after the command name, state first."""
    text = Path(path).read_text()
    if ")" not in text:
        raise ValueError(f"{path}: no command name")
    fields = text.rsplit(")", 1)[1].split()
    if len(fields) < 13:
        raise ValueError(f"{path}: {len(fields)} fields")
    return fields


def simulator_cpu(shell_pid=None, proc="/proc"):
    """ngspice runs a backquote through a shell, so the simulator is the shell's parent."""
    shell = stat_fields(f"{proc}/{shell_pid or os.getppid()}/stat")
    simulator = stat_fields(f"{proc}/{int(shell[1])}/stat")
    return (int(simulator[11]) + int(simulator[12])) / os.sysconf("SC_CLK_TCK")


def main():
    try:
        print(f"{simulator_cpu():.1f}")
    except (OSError, ValueError) as problem:
        print(f"deck_cpu: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
