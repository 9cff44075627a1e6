"""The CI run table: runs and minutes of each bench, from a finished sign-off run's folders.

    python3 -m sulpipe.runtable build/signoff/sulpipe [build/signoff/mdac1]

A run is one folder under SPEC/BENCH/ (and under the faults' folders, where signoff keeps them),
the extraction and checks of a drawn cell included (CELLS/NAME). Its
minutes are wall-clock: from its command file (run.log.cmd or command.log.cmd) to the newest file in
it, so runs that shared the cores count their shared time. Prints one line a bench and kind of run
(plain, samples, `at` values) with runs, the span of minutes a run and core-minutes (their sum).
"""
import re
import sys
from collections import defaultdict
from pathlib import Path


def minutes(folder):
    cmd = [p for p in folder.iterdir() if p.name.endswith(".cmd")]
    if not cmd:
        return None
    t0 = min(p.stat().st_mtime for p in cmd)
    t1 = max(p.stat().st_mtime for p in folder.rglob("*") if p.is_file())
    return (t1 - t0) / 60.0


def kind(name):
    if "_sample_" in name:
        return "samples"
    corner = re.match(r"(tt|slow_cold|slow_hot|fast_hot)(.*)", name)
    rest = corner.group(2).strip("_") if corner else name
    return rest or "plain"


def table(root):
    """Minutes of every run folder, grouped by (bench, kind). A folder that holds other run folders
    (a fault's own folder around its reruns) is not a run itself; each folder counts once, whatever
    number of command files (deck, post script) it holds."""
    root = Path(root)
    folders = sorted({c.parent for c in root.rglob("*.cmd")})
    nested = {f for f in folders for g in folders if g != f and f in g.parents}
    groups = defaultdict(list)
    for folder in folders:
        rel = folder.relative_to(root).parts
        if folder in nested or len(rel) < 2:
            continue
        m = minutes(folder)
        if m is not None:
            groups[("/".join(rel[:-1]), kind(rel[-1]))].append(m)
    return groups


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        raise SystemExit(__doc__)
    total_runs, total_min = 0, 0.0
    print("| folder | bench | kind | runs | minutes a run | core-minutes |")
    print("|---|---|---|---|---|---|")
    for root in argv:
        for (bench, k), ms in sorted(table(root).items()):
            lo, hi = min(ms), max(ms)
            span = f"{lo:.1f}" if abs(hi - lo) < 0.05 else f"{lo:.1f} to {hi:.1f}"
            print(f"| {Path(root).name} | {bench} | {k} | {len(ms)} | {span} | {sum(ms):.1f} |")
            total_runs += len(ms)
            total_min += sum(ms)
    print(f"| all | | | {total_runs} | | {total_min:.1f} |")


if __name__ == "__main__":
    main()
