"""Prints the seconds of each bench run of a signoff run, and the runs x seconds table (markdown).

Usage: python3 tools/run_seconds.py [build/signoff/jinvo]
A run's seconds are measured from its folder's files: from the deck (or the command's header) being
written to the last log being written. They are wall-clock seconds of one run while other runs shared
the machine (band and kvco run two or three ngspice processes a run, flow two threads). The rows of the
planted faults, which signoff reruns in copies of the project (faults/NAME/run), follow the spec's.
"""
import os
import sys


def run_span(p):
    """(start, end) of the run in folder p: its deck (or the command's header) written, its last log
    written; None if the folder holds neither."""
    start = [os.path.getmtime(os.path.join(p, f)) for f in ("run.sp", "header.spice")
             if os.path.exists(os.path.join(p, f))]
    end = [os.path.getmtime(os.path.join(p, f)) for f in os.listdir(p) if f.endswith(".log")]
    return (min(start), max(end)) if start and end else None


def table_rows(spec, label):
    rows, total = [], 0.0
    for bench in sorted(os.listdir(spec)):
        folder = os.path.join(spec, bench)
        if not os.path.isdir(folder):
            continue
        times = []
        for point in sorted(os.listdir(folder)):
            p = os.path.join(folder, point)
            span = run_span(p) if os.path.isdir(p) else None
            if span:
                times.append(span[1] - span[0])
        if times:
            total += sum(times)
            rows.append(f"| {label}{bench} | {len(times)} | {min(times):.0f}..{max(times):.0f} | {sum(times):.0f} |")
    return rows, total


def main():
    run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/jinvo"
    print("| bench | runs | seconds a run (least..greatest) | run-seconds |")
    print("|---|---|---|---|")
    rows, total = table_rows(os.path.join(run, "spec"), "")
    print("\n".join(rows))
    faults = os.path.join(run, "faults")
    if os.path.isdir(faults):
        for name in sorted(os.listdir(faults)):
            spec = os.path.join(faults, name, "run", "spec")
            if os.path.isdir(spec):
                rows, t = table_rows(spec, f"fault {name}: ")
                print("\n".join(rows))
                total += t
    print(f"| all | | | {total:.0f} |")


if __name__ == "__main__":
    main()
