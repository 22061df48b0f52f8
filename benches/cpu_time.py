#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cpu_time.py : CPU seconds of a bench's simulator runs
# ----------------------------------------------------------------------------
"""With a command, runs it and then prints cpu_s, the CPU time of every
process that it started. Without one, prints the CPU seconds that the
calling ngspice has used so far, for a deck's .control to echo."""

import os
import resource
import subprocess
import sys


def ngspice_seconds():
    # ngspice runs the backquoted command through sh, so the simulator is an
    # ancestor of this process and not always its parent.
    pid = os.getppid()
    while pid > 1:
        with open(f"/proc/{pid}/stat") as stat:
            text = stat.read()
        name = text[text.index("(") + 1:text.rindex(")")]
        fields = text[text.rindex(")") + 2:].split()
        if name == "ngspice":
            return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")
        pid = int(fields[1])
    raise RuntimeError("not started from ngspice")


def main():
    if len(sys.argv) == 1:
        try:
            print(f"{ngspice_seconds():.2f}")
        except (OSError, RuntimeError, ValueError) as error:
            # ngspice reads an empty answer as no value, so the log gets an error line
            print(f"Error: cpu_time.py: {error}", file=sys.stderr)
            sys.exit(1)
        return

    status = subprocess.run(sys.argv[1:]).returncode
    if status != 0:
        sys.exit(status)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")


if __name__ == "__main__":
    main()
