"""Prints the seconds of each bench run of a signoff run, and the runs x seconds table (markdown).

Usage: python3 tools/run_seconds.py [build/signoff/jinvo]
A run's seconds are measured from its folder's files: from the deck (or the command's header) being
written to the last log being written. They are wall-clock seconds of one run on one core while other
runs shared the machine.
"""
import os
import sys

run = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/jinvo"
spec = os.path.join(run, "spec")
print("| bench | runs | seconds a run (least..greatest) | run-seconds |")
print("|---|---|---|---|")
total = 0.0
for bench in sorted(os.listdir(spec)):
    folder = os.path.join(spec, bench)
    if not os.path.isdir(folder):
        continue
    times = []
    for point in sorted(os.listdir(folder)):
        p = os.path.join(folder, point)
        start = [os.path.getmtime(os.path.join(p, f)) for f in ("run.sp", "header.spice") if os.path.exists(os.path.join(p, f))]
        end = [os.path.getmtime(os.path.join(p, f)) for f in os.listdir(p) if f.endswith(".log")]
        if start and end:
            times.append(max(end) - min(start))
    if times:
        total += sum(times)
        print(f"| {bench} | {len(times)} | {min(times):.0f}..{max(times):.0f} | {sum(times):.0f} |")
print(f"| all | | | {total:.0f} |")
