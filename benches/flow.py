"""flow -- band_search through the stock OpenROAD flow, and its routed timing (signoff command bench).

1. Runs the flow (flow/config.mk, flow/constraint.sdc) to the routed and extracted block, in
   $SIGNOFF_DIR/flow, on 2 cores; its log is $SIGNOFF_DIR/flow.log.
2. Reads the routed result (6_final.odb with the flow's RCX parasitics, 6_final.spef) in one OpenROAD
   session with both Liberty corners and the committed SDC (5% derate, early and late), clocks
   propagated, and times each clock at each corner: the worst slack of every check whose capturing
   clock it is (setup, recovery and, for clk_ref, the Gray bus's max delay; hold and removal); and the
   Gray count bus alone (div8 -> clk_ref, its set_max_delay).
3. Counts the detailed router's violations (its metric and its report).

Prints, as "name = number": setup_slack_ns and hold_slack_ns (worst over both clocks and both corners),
route_violations, setup_slack_CLOCK_CORNER_ns and hold_slack_CLOCK_CORNER_ns for clk_ref and div8 at
slow and fast, and setup_slack_gray_bus_CORNER_ns. Exits non-zero when the flow fails, a result or
report is missing, a number cannot be read, or a clock or the Gray bus has no timed path at a corner
(design review DR-7: an untimed clock or an unbounded crossing is a failure, not a pass).
"""
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
RUN = os.environ["SIGNOFF_DIR"]
WORK = os.path.join(RUN, "flow")
FLOW_HOME = os.environ["FLOW_HOME"]
PLATFORM = "ihp-sg13g2"
DESIGN = "band_search"
CLOCKS = ("clk_ref", "div8")
CORNERS = ("slow", "fast")

# The session that times the routed block. Liberty as in flow/config.mk; the committed SDC, not the
# flow's rewritten copy.
STA = """
define_corners {corners}
read_liberty -corner slow {lib}/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast {lib}/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db {results}/6_final.odb
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {results}/6_final.spef
foreach corner {{{corners}}} {{
  foreach clk {{{clocks}}} {{
    foreach {{check delay}} {{setup max hold min}} {{
      set worst ""
      foreach end [find_timing_paths -to [get_clocks $clk] -corner $corner -path_delay $delay \\
                     -group_path_count 1 -endpoint_path_count 1] {{
        set s [get_property $end slack]
        if {{$worst eq "" || $s < $worst}} {{ set worst $s }}
      }}
      puts "SLACK $check $clk $corner [expr {{$worst eq "" ? "none" : $worst}}]"
    }}
  }}
  # The Gray count bus alone: its set_max_delay, which clock groups would silently drop.
  set worst ""
  foreach end [find_timing_paths -from [get_clocks div8] -to [get_clocks clk_ref] -corner $corner \
                 -path_delay max -group_path_count 1] {{
    set s [get_property $end slack]
    if {{$worst eq "" || $s < $worst}} {{ set worst $s }}
  }}
  puts "SLACK setup gray_bus $corner [expr {{$worst eq "" ? "none" : $worst}}]"
}}
exit
"""


def fail(msg):
    print(f"flow: {msg}", file=sys.stderr)
    sys.exit(1)


def run_flow():
    log = os.path.join(RUN, "flow.log")
    cmd = ["make", "-f", os.path.join(FLOW_HOME, "Makefile"),
           f"DESIGN_CONFIG={os.path.join(ROOT, 'flow/config.mk')}",
           f"WORK_HOME={WORK}", "NUM_CORES=2"]
    with open(log, "w") as f:
        done = subprocess.run(cmd, stdout=f, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = open(log).read().splitlines()[-20:]
        fail("the flow failed (%s):\n%s" % (log, "\n".join(tail)))


def results_dir(kind):
    return os.path.join(WORK, kind, PLATFORM, DESIGN, "base")


def need(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        fail(f"missing or empty: {path}")
    return path


def route_violations():
    """The detailed router's own count (metric of its last iteration), checked against its report."""
    metrics = json.load(open(need(os.path.join(results_dir("logs"), "5_2_route.json"))))
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, (int, float)) or isinstance(count, bool):
        fail("the router's violation count is missing from 5_2_route.json")
    report = os.path.join(results_dir("reports"), "5_route_drc.rpt")
    if not os.path.isfile(report):
        fail(f"missing: {report}")
    listed = sum(1 for line in open(report) if line.startswith("violation type"))
    return max(int(count), listed)


def slacks():
    results = results_dir("results")
    for name in ("6_final.odb", "6_final.spef"):
        need(os.path.join(results, name))
    script = os.path.join(RUN, "flow_sta.tcl")
    with open(script, "w") as f:
        f.write(STA.format(corners=" ".join(CORNERS), clocks=" ".join(CLOCKS), results=results,
                           lib=os.path.join(FLOW_HOME, "platforms", PLATFORM, "lib"),
                           sdc=os.path.join(ROOT, "flow/constraint.sdc")))
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", script],
                          capture_output=True, text=True)
    open(os.path.join(RUN, "flow_sta.log"), "w").write(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\[ERROR|^Error", done.stdout + done.stderr, re.M):
        fail("the timing session failed (flow_sta.log)")
    got = {}
    for check, clk, corner, value in re.findall(r"^SLACK (\w+) (\w+) (\w+) (\S+)$", done.stdout, re.M):
        if value == "none":
            what = "the Gray bus (div8 -> clk_ref) has no bound" if clk == "gray_bus" else \
                f"clock {clk} has no timed {check} path"
            fail(f"{what} at the {corner} corner (DR-7)")
        try:
            got[check, clk, corner] = float(value)
        except ValueError:
            fail(f"unreadable {check} slack of {clk} at {corner}: {value}")
    wanted = [(check, clk, corner) for check in ("setup", "hold") for clk in CLOCKS for corner in CORNERS]
    wanted += [("setup", "gray_bus", corner) for corner in CORNERS]
    for key in wanted:
        if key not in got or not math.isfinite(got[key]):
            fail("no %s slack read for %s at %s" % key)
    return got


def main():
    run_flow()
    violations = route_violations()
    got = slacks()
    for check in ("setup", "hold"):
        print(f"{check}_slack_ns = {min(v for k, v in got.items() if k[0] == check):.4f}")
    print(f"route_violations = {violations}")
    for (check, clk, corner), s in sorted(got.items()):
        print(f"{check}_slack_{clk}_{corner}_ns = {s:.4f}")


if __name__ == "__main__":
    main()
