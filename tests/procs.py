"""ngspice processes of a command, read from /proc, for the tests that stop or kill one."""

from pathlib import Path


def ngspice_children(pid):
    """ngspice processes whose parent is pid and that have not ended; an ended one that nobody has reaped
    yet (state Z) does not count."""
    found = []
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        fields = text.rsplit(")", 1)[1].split()
        if int(fields[1]) == pid and "(ngspice)" in text and fields[0] not in ("Z", "X"):
            found.append(int(stat.parent.name))
    return found


def running(pid):
    """An ngspice that still runs; one that has ended but is not reaped yet (state Z) does not count."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return False
    return "(ngspice)" in text and text.rsplit(")", 1)[1].split()[0] not in ("Z", "X")
