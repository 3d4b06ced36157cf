"""logic -- the band search's logic bench and reset test in Icarus (signoff command bench, no_corners).

Runs once, from the project root, in $SIGNOFF_DIR (build/logic when run by hand):
1. compiles benches/logic_tb.sv (band_search around the real-number model, model/vco_model.sv) and
   benches/reset_tb.sv (band_search alone, every flop starting unknown);
2. runs logic_tb's cases at each corner's fitted model, read from tests/cases/model_<corner>.txt (written
   by make model; design review RV-9), and the reset test: at most two vvp processes at a time. Every case
   runs at every corner but the target outside the band, one end a corner. A missing or unreadable
   coefficient file is a failure of its corner, never a skip.
3. prints every failed check, the DR-6 sweep's points (comment lines), then the figures:
     failures             failed checks of every case, plus coefficient files missing or unreadable
     cases                cases run (logic_tb's and the reset test's)
     cases_<corner>       logic_tb's cases at each corner; cases_reset the reset test's
     unknown_outputs      output bits of band_search unknown after reset (reset_tb)
     unknown_flops        flop bits unknown 1 ps after rst_n fell (reset_tb)
     sweep_points         searches of the DR-6 sweep (eleven a corner: 1.00 GHz; -1.5, -0.3, +0.3
                          and +1.5 counts from the midpoint of the step that brackets it; and the places
                          0.1, 0.3, 0.45, 0.55, 0.7 and 0.9 of that step, case frac)
     wrong_picks          sweep searches that kept the farther code of the step
     wrong_zone_pct       the zone, as a share of the step, where the farther code won: from the
                          nearer-code pick below the farther-code picks to the one above them (an upper
                          bound at the sweep's points), 0 when the farther code never won; the widest
                          corner's, and wrong_zone_pct_<corner> each corner's
     zone_allowed_pct_<corner>  the zone the count resolution explains (+-1.1 counts of 64 W; logic_tb),
                          as a share of the step
     search_cycles_<corner>     clk_ref cycles from en to done in the ordinary start-up
     run_seconds          the wall time of this bench
Exits non-zero when a compile fails, or a run crashes, times out or ends without its closing lines.

By hand: SIGNOFF_DIR=build/logic python3 benches/logic.py [--coeffs DIR] (DIR in place of tests/cases,
for development only; signoff runs it without).
"""
import concurrent.futures
import os
import re
import subprocess
import sys
import time

CORNERS = ["typ", "slow", "slow_cold", "fast", "fast_hot", "slow_cold_bcs"]
# logic_tb's cases (benches/logic_tb.sv), the longest first so that two workers finish together
CASES = ["en_toggle", "rst_mid", "revive", "startup", "oob_high", "en_late", "dead", "oob_low", "no_clk"]
# A target outside the band, one end a corner (each end costs a whole search): above the band where it
# lies lowest, below it where it lies highest.
OOB = {"typ": "oob_high", "slow": "oob_high", "slow_cold": "oob_high", "fast": "oob_low", "fast_hot": "oob_low",
       "slow_cold_bcs": "oob_high"}
# the searches that are points of the DR-6 sweep across the step that brackets 1.00 GHz
SWEEP = {"startup", "en_late", "en_toggle", "rst_mid", "dead"}
# the DR-6 sweep across the whole step (case frac): f_aim's place in it, 0 at the slower code
FRACS = [0.1, 0.3, 0.45, 0.55, 0.7, 0.9]
WORKERS = 2
TIMEOUT_S = 600

ROOT = os.getcwd()
RUN = os.path.abspath(os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic"))


def coeff_problem(path):
    """None if the file can be read and holds only comments and "name = number" lines, else what is
    wrong. Which names it must hold is the model's own check (model/vco_model.sv stops the run)."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        return f"cannot read {path}: {e.strerror}"
    lines = 0
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        m = re.match(r"\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not m:
            return f"{path}: unread line: {line.strip()}"
        try:
            float(m.group(2))
        except ValueError:
            return f"{path}: {m.group(1)} is not a number: {m.group(2)}"
        lines += 1
    return None if lines else f"{path} holds no coefficient"


def compile_bench(name, sources):
    out = os.path.join(RUN, name + ".vvp")
    log = os.path.join(RUN, name + "_compile.log")
    with open(log, "w") as f:
        rc = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", out] + sources,
                            cwd=ROOT, stdout=f, stderr=subprocess.STDOUT).returncode
    if rc != 0 or not os.path.exists(out):
        print(f"compile of {name} failed (exit {rc}); see {log}")
        print(open(log).read().strip())
        return None
    return out


def run_vvp(tag, vvp, args):
    """One vvp run; returns (tag, ok, text, what went wrong)."""
    log = os.path.join(RUN, tag + ".log")
    try:
        with open(log, "w") as f:
            rc = subprocess.run(["vvp", "-n", vvp] + args, cwd=RUN, stdout=f, stderr=subprocess.STDOUT,
                                timeout=TIMEOUT_S).returncode
    except subprocess.TimeoutExpired:
        rc = "time-out"
    text = open(log).read()
    closed = re.search(r"(?m)^cases = \d+$", text) and re.search(r"(?m)^failures = \d+$", text)
    ok = rc == 0 and bool(closed) and "FATAL" not in text
    note = ""
    if not ok:
        why = f"exit {rc}" if rc != 0 else "no closing lines" if not closed else "FATAL"
        fatal = re.search(r"(?m)^.*(FATAL|fatal|error).*$", text)
        note = f"run {tag} did not finish ({why}){': ' + fatal.group(0).strip() if fatal else ''}; see {log}"
    return tag, ok, text, note


def field(text, name):
    m = re.findall(rf"(?m)^{name} = (\S+)$", text)
    return float(m[-1]) if m else None


def zone_pct(points):
    """Upper bound of the farther-code zone, as a share of the step, from one step's points."""
    far = [p["x"] for p in points if p["farther"]]
    near = [p["x"] for p in points if not p["farther"]]
    if not far:
        return 0.0
    lo = max([x for x in near if x < min(far)], default=0.0)
    hi = min([x for x in near if x > max(far)], default=1.0)
    return 100.0 * (hi - lo)


def main():
    t_start = time.time()
    coeff_dir = "tests/cases"
    if "--coeffs" in sys.argv:
        coeff_dir = sys.argv[sys.argv.index("--coeffs") + 1]
        print(f"# development run: coefficients from {coeff_dir}, not tests/cases")
    os.makedirs(RUN, exist_ok=True)

    failures = 0
    broken = False
    logic_vvp = compile_bench("logic", ["rtl/band_search.sv", "model/vco_model.sv", "benches/logic_tb.sv"])
    reset_vvp = compile_bench("reset", ["rtl/band_search.sv", "benches/reset_tb.sv"])
    if not logic_vvp or not reset_vvp:
        sys.exit(1)

    jobs = []
    corners_run = []
    for corner in CORNERS:
        path = os.path.join(ROOT, coeff_dir, f"model_{corner}.txt")
        problem = coeff_problem(path)
        if problem:
            failures += 1
            print(f"FAIL {corner}: coefficient file: {problem}")
            continue
        corners_run.append((corner, path))
    # the longest cases first, across corners, so that the two workers finish together
    for case in CASES:
        for corner, path in corners_run:
            if case.startswith("oob") and OOB[corner] != case:
                continue
            jobs.append((f"logic_{corner}_{case}", logic_vvp,
                         [f"+coeffs={path}", f"+corner={corner}", f"+run={case}"]))
    for frac in FRACS:
        for corner, path in corners_run:
            jobs.append((f"logic_{corner}_frac{round(100 * frac):02d}", logic_vvp,
                         [f"+coeffs={path}", f"+corner={corner}", "+run=frac", f"+frac={frac}"]))
    corners_run = [c for c, _ in corners_run]
    jobs.append(("reset", reset_vvp, []))

    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for tag, ok, text, note in pool.map(lambda j: run_vvp(*j), jobs):
            results[tag] = (ok, text, note)

    cases = {c: 0 for c in corners_run}
    points = {c: [] for c in corners_run}
    search_cycles = {}
    for tag, (ok, text, note) in results.items():
        for line in text.splitlines():
            if line.startswith("FAIL"):
                print(line)
        if not ok:
            print(note)
            broken = True
            failures += 1
            continue
        failures += int(field(text, "failures"))
        if tag == "reset":
            continue
        corner = next(c for c in sorted(corners_run, key=len, reverse=True) if tag.startswith(f"logic_{c}_"))
        case = tag[len(f"logic_{corner}_"):]
        cases[corner] += int(field(text, "cases"))
        for m in re.finditer(r"(?m)^point (.*)$", text):
            p = dict(kv.split("=", 1) for kv in m.group(1).split())
            if case == "startup":
                search_cycles[corner] = int(p["cycles"])
            if case in SWEEP or case.startswith("frac"):
                points[corner].append({"case": case, "x": float(p["x"]), "farther": p["farther"] == "1",
                                       "step": (min(int(p["nearer"]), int(p["other"]))),
                                       "step_counts": float(p["step_counts"]),
                                       "offset": float(p["offset_counts"])})

    reset_ok, reset_text, _ = results["reset"]
    total_cases = sum(cases.values())
    print("# DR-6 sweep: x is f_aim's place in the step (0 at the slower code, 1 at the faster), offset its")
    print("# distance from the step's midpoint in counts of the 64-window count")
    zones = {}
    allowed = {}
    wrong = 0
    for corner in corners_run:
        pts = points[corner]
        for p in sorted(pts, key=lambda p: p["x"]):
            print(f"# {corner:9s} {p['case']:9s} step {p['step']}-{p['step'] + 1} x {p['x']:.5f} "
                  f"offset {p['offset']:+8.3f} counts: {'farther' if p['farther'] else 'nearer'} code kept")
        wrong += sum(p["farther"] for p in pts)
        steps = {p["step"] for p in pts}
        zones[corner] = max((zone_pct([p for p in pts if p["step"] == s]) for s in steps), default=0.0)
        if pts:
            allowed[corner] = 100.0 * 2 * 1.1 / min(p["step_counts"] for p in pts)

    print(f"failures = {failures}")
    print(f"cases = {total_cases + (int(field(reset_text, 'cases')) if reset_ok else 0)}")
    for corner in CORNERS:
        print(f"cases_{corner} = {cases.get(corner, 0)}")
    if reset_ok:
        print(f"cases_reset = {int(field(reset_text, 'cases'))}")
        print(f"unknown_outputs = {int(field(reset_text, 'unknown_outputs'))}")
        print(f"unknown_flops = {int(field(reset_text, 'unknown_flops'))}")
    print(f"sweep_points = {sum(len(points[c]) for c in corners_run)}")
    print(f"wrong_picks = {wrong}")
    if any(points.values()):
        print(f"wrong_zone_pct = {max(zones[c] for c in corners_run if points[c]):.3f}")
    for corner in corners_run:
        if not points[corner]:
            continue
        print(f"wrong_zone_pct_{corner} = {zones[corner]:.3f}")
        if corner in allowed:
            print(f"zone_allowed_pct_{corner} = {allowed[corner]:.3f}")
        if corner in search_cycles:
            print(f"search_cycles_{corner} = {search_cycles[corner]}")
    print(f"run_seconds = {time.time() - t_start:.1f}")
    if broken:
        sys.exit(1)


if __name__ == "__main__":
    main()
