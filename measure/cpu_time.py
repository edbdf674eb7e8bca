#------------------------------------------------------------------------------
# cpu_time.py  CPU seconds of one simulation run
#------------------------------------------------------------------------------
# A deck calls this last, with `shell python3 $ROOT/measure/cpu_time.py`, and a
# command testbench calls report() before it exits. The line it prints is read
# back by doc/run_table.py. ngspice's own rusage figures are wall-clock times,
# so the CPU time is taken from the kernel's record of the process.
import os
import resource
import sys

LABEL = "cpu seconds of this run:"


class StatError(ValueError):
    pass


def parse_stat(text):
    """Command name and user plus system clock ticks of a /proc/PID/stat line."""
    opening, closing = text.find("("), text.rfind(")")
    if opening < 0 or closing < opening:
        raise StatError("no command name in the stat line")
    fields = text[closing + 1:].split()

    # fields after the name start at the state, the third field of the line
    if len(fields) < 13:
        raise StatError(f"the stat line holds {len(fields)} fields after the name")
    try:
        user, system = int(fields[11]), int(fields[12])
        parent = int(fields[1])
    except ValueError:
        raise StatError("the stat line's times are not integers") from None
    return text[opening + 1:closing], parent, user + system


def ngspice_seconds(start=None, levels=3):
    """CPU seconds of the nearest ngspice above this process."""
    pid = os.getppid() if start is None else start
    for _ in range(levels):
        try:
            with open(f"/proc/{pid}/stat") as handle:
                name, parent, ticks = parse_stat(handle.read())
        except OSError as error:
            raise StatError(f"cannot read the stat of process {pid}: {error}") from None
        if name == "ngspice":
            return ticks / os.sysconf("SC_CLK_TCK")
        pid = parent
    raise StatError(f"no ngspice within {levels} parents")


def own_seconds():
    """CPU seconds of this process and the children it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def report(seconds):
    # ngspice ends its progress lines with a carriage return only
    print(f"\n{LABEL} {seconds:.2f}", flush=True)


def main():
    try:
        report(ngspice_seconds())
    except StatError as error:
        print(f"cpu_time: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
