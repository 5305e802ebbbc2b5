"""The run a report names: the command, the commit, the cores and the date (README: every figure
names the run that made it). Report writers put run_line(COMMAND) into what they write.

    python3 flow/runinfo.py COMMAND...     prints the line (for a report written by a shell script)
"""
# NOGATE: it only describes the run; nothing here can fail a check
import datetime
import os
import platform
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def commit():
    """HEAD's short hash, with 'with uncommitted changes' when a tracked file differs from it."""
    def git(*args):
        return subprocess.run(["git", "-C", ROOT, *args], capture_output=True, text=True)
    try:
        head = git("rev-parse", "--short", "HEAD")
        if head.returncode:
            return "not recorded (not a git checkout)"
        changed = git("status", "--porcelain", "--untracked-files=no").stdout.strip()
    except OSError:
        return "not recorded (no git)"
    return head.stdout.strip() + (" with uncommitted changes" if changed else "")


def spans(ids):
    """[0, 1, 2, 5] -> '0-2,5'."""
    out, start = [], None
    for i, c in enumerate(ids):
        if start is None:
            start = c
        if i + 1 == len(ids) or ids[i + 1] != c + 1:
            out.append(str(start) if start == c else f"{start}-{c}")
            start = None
    return ",".join(out)


def processor():
    """The processor's model name (/proc/cpuinfo), or '?'."""
    try:
        with open("/proc/cpuinfo") as f:
            return next((l.split(":", 1)[1].strip() for l in f if l.startswith("model name")), "?")
    except OSError:
        return "?"


def cores():
    """The cores this process may run on, of the machine's, and the processor."""
    mine = sorted(os.sched_getaffinity(0))
    return f"cores {spans(mine)} of {os.cpu_count()} ({platform.machine()}, {processor()})"


def command(makefile, goal, script):
    """The command a report names: the make command when run under make, else SCRIPT with its arguments."""
    if "MAKELEVEL" in os.environ:
        return make_command(makefile, goal)
    return " ".join(["python3", script] + sys.argv[1:])


def run_line(command):
    """'`COMMAND` on commit H, cores L of N (machine), YYYY-MM-DD HH:MM UTC'."""
    now = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"`{command}` on commit {commit()}, {cores()}, {now}"


def make_command(makefile, goals):
    """The make command this recipe runs under, as typed: -jN and the variables given on the command
    line, both read from MAKEFLAGS (make -f MAKEFILE GOALS when run outside make; MAKEFILE None: the
    top Makefile)."""
    head, _, over = os.environ.get("MAKEFLAGS", "").partition(" -- ")
    j = re.search(r"(?:^|\s)-j(\d*)", head)
    words = [w.replace("\\ ", " ") for w in re.split(r"(?<!\\) ", over.strip())] if over.strip() else []
    words = [f'{w.partition("=")[0]}="{w.partition("=")[2]}"' if " " in w else w for w in words]
    return " ".join(["make"] + (["-j" + j.group(1)] if j else []) + (["-f", makefile] if makefile else []) + [goals] + words)


def file_times(paths):
    """'YYYY-MM-DD HH:MM[ to HH:MM] UTC': when the files were last written (the results a report reads)."""
    ts = [os.path.getmtime(p) for p in paths]
    if not ts:
        return "no files"
    a, b = (datetime.datetime.fromtimestamp(t, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M") for t in (min(ts), max(ts)))
    if a == b:
        return f"{a} UTC"
    return f"{a} to {b[11:] if a[:10] == b[:10] else b} UTC"


if __name__ == "__main__":
    print(run_line(" ".join(sys.argv[1:]) or "?"))
