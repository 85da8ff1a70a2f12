"""Prints cpu_s, the CPU seconds so far of the ngspice process that runs this script through its shell command."""

import os
from pathlib import Path


def main():
    pid = os.getppid()
    while pid > 1:
        status = Path(f"/proc/{pid}/stat").read_text()
        name, fields = status[status.index("(") + 1 : status.rindex(")")], status[status.rindex(")") + 2 :].split()
        if name.startswith("ngspice"):
            ticks = int(fields[11]) + int(fields[12])
            print(f"cpu_s = {ticks / os.sysconf('SC_CLK_TCK'):.2f}")
            return
        pid = int(fields[1])
    raise SystemExit("cpu_time: not run from ngspice")


if __name__ == "__main__":
    main()
