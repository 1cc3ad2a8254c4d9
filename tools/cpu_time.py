"""Print the CPU time of the ngspice process that runs this script through its shell command."""
import os
import sys
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")


def stat_fields(pid):
    text = Path(f"/proc/{pid}/stat").read_text()
    # The command name sits in parentheses and may hold spaces.
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, text[text.rindex(")") + 2:].split()


def main():
    pid = os.getppid()
    for _ in range(8):
        name, fields = stat_fields(pid)
        if name.startswith("ngspice"):
            user, system = int(fields[11]), int(fields[12])
            print(f"cpu_s = {(user + system) / TICKS:.1f}")
            return
        pid = int(fields[1])
        if pid <= 1:
            break
    print("cpu_time.py: not started from ngspice", file=sys.stderr)
    raise SystemExit(1)


if __name__ == "__main__":
    main()
