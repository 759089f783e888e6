# ------------------------------------------------------------------------------
# sim.py  Every bench at typical, with a summary of the rows missed
# ------------------------------------------------------------------------------
import os
import re
import subprocess
import sys

from kitref2t.crossings import CONFIG, judge, spec_rows
from kitref2t.measure import MeasureError

CORNER = "tt"
OUT = os.path.join("build", "sim")
TIMEOUT_S = 3600


def figures_line(bench, stdout):
    """Error text if signoff printed no figures of the bench at the corner, else ""."""
    head = re.compile(rf"^{re.escape(bench)} {CORNER}\b[^:]*: (.*)$")
    for line in stdout.splitlines():
        m = head.match(line)
        if m and "=" in m.group(1):
            return ""
    return f"no figures of {bench} at {CORNER}"


def run(bench, rows):
    """(status, note) of one bench; its output is printed as it comes."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", CORNER,
               "--out", os.path.join(OUT, bench)]
    print("$ " + " ".join(command), flush=True)
    try:
        r = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as exc:
        return "FAIL", str(exc)
    sys.stdout.write(r.stdout)
    sys.stderr.write(r.stderr)
    sys.stdout.flush()
    return judge(r.returncode, r.stdout, figures_line(bench, r.stdout), CORNER, rows)


def main(argv=None):
    benches = sys.argv[1:] if argv is None else argv
    if not benches:
        print("usage: python3 -m kitref2t.sim BENCH [BENCH ...]", file=sys.stderr)
        return 2
    try:
        rows = spec_rows(CONFIG)
    except MeasureError as exc:
        print(f"sim: {exc}", file=sys.stderr)
        return 1

    results = [(bench, *run(bench, rows)) for bench in benches]

    # summary: a missed row is reported, a bench that did not run fails
    print(f"\n== every bench at {CORNER} ==")
    for bench, status, note in results:
        print(f"{bench:10s} {status:7s} {note}".rstrip())
    failed = [bench for bench, status, _ in results if status == "FAIL"]
    if failed:
        print(f"sim: {', '.join(failed)} did not run or printed no figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
