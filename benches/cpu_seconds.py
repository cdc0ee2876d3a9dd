#!/usr/bin/env python3
# ======================================================================
# cpu_seconds.py  CPU time of the calling ngspice run
# ======================================================================
"""Usage, from a deck's control block: shell python3 $ROOT/benches/cpu_seconds.py

Prints cpu_seconds = N, the user and system time of the nearest ngspice
process above this one. ngspice's own rusage gives wall time only.
"""

import os
import sys

GENERATIONS = 8


class CpuError(RuntimeError):
    pass


def parse_stat(text):
    """(command, parent pid, user ticks, system ticks) from the text of /proc/PID/stat."""
    try:
        command = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        return command, int(fields[1]), int(fields[11]), int(fields[12])
    except (ValueError, IndexError):
        raise CpuError(f"unreadable process status: {text[:60]!r}") from None


def ngspice_seconds(pid, read, ticks_per_second, name="ngspice"):
    """CPU seconds of the nearest process called name above pid, reading each status with read(pid)."""
    for _ in range(GENERATIONS):
        command, parent, user, system = parse_stat(read(pid))
        if command == name:
            return (user + system) / ticks_per_second
        if parent <= 1:
            break
        pid = parent
    raise CpuError(f"no {name} process above pid {os.getpid()}")


def read_proc(pid):
    with open(f"/proc/{pid}/stat") as status:
        return status.read()


def main():
    try:
        seconds = ngspice_seconds(os.getppid(), read_proc, os.sysconf("SC_CLK_TCK"))
    except (CpuError, OSError) as error:
        print(f"cpu_seconds: {error}")
        return 1
    print(f"cpu_seconds = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
