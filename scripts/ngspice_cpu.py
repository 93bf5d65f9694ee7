#!/usr/bin/env python3
"""CPU time of the ngspice process above this one"""

import os
import sys


def stat_fields(pid):
    """Name, parent and user plus system clock ticks of a process, from /proc."""
    with open(f"/proc/{pid}/stat") as handle:
        text = handle.read()
    name = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), int(fields[11]) + int(fields[12])


def main():
    # Climb from the shell that ngspice started to ngspice itself
    pid = os.getppid()
    while pid > 1:
        name, parent, ticks = stat_fields(pid)
        if name == "ngspice":
            print(f"ngspice CPU {ticks / os.sysconf('SC_CLK_TCK'):.2f} s", flush=True)
            return
        pid = parent
    sys.exit("ngspice_cpu: no ngspice process above this one")


if __name__ == "__main__":
    main()
