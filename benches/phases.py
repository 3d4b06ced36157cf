"""phases -- the eight-path bench (a design record, benches/records.toml; make phases).

The phases block (cells/phases.spice: the four d2s buffers and their two averaging rings) on the bias block,
loaded as in the macro (benches/phases_block.inc), fed the ring's eight nodes in one of two ways:
- recorded (the default): one settled period of the eight nodes of a named tb_vco run at this corner and
  code (and vsg, 0.8 V unless given), replayed (tests/cases/phases_in/CORNER_codeK.inc, or
  CORNER_codeK_vsgV.inc for another vsg; written by tools/phases_inputs.py);
- synthetic, when fin is given (with vpp and vcm): eight near-sines 45 degrees apart, each node vpp/4 in
  amplitude about vcm (vpp the differential peak-to-peak), for the full-swing checks at frequencies that no
  ring record reaches.
Parameters (signoff's --at): code (0), vsg (0.8: which recorded input), fin, vpp, vcm, and l1, l2 (the rings' rppd lengths in um, for the
comparison of ring settings; left out, the block's own values run). One ngspice run in $SIGNOFF_DIR: en rises
at 1.5 ns (its edge ends at T_EN), the record lasts T_SETTLE more and WINDOW + 3 input periods (the post
script's window starts 2 ns after en's 50% crossing, within a period, and ends a period before the record
does); benches/phases_post.py prints the figures.
Exits non-zero when ngspice fails, when the input file is missing or when a figure has no value.
"""
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
WINDOW = 4            # periods measured by benches/phases_post.py (the inputs repeat exactly)
T_EN = 1.6e-9         # en's edge ends here (benches/phases_block.inc)
T_SETTLE = 2e-9       # after en: biasn is settled at the DC point already; the paths settled within 1.1 ns
                      # at typical (valid_ns of the bench's first run, on an 8-period window)
STEP = "2p"           # as tb_vco


def env(name, default=None):
    v = os.environ.get(f"SIGNOFF_{name.upper()}")
    return default if v in (None, "") else v


def main():
    run = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = int(float(env("code", "0")))
    vsg = float(env("vsg", "0.8"))
    fin = env("fin")
    lines = [f"* phases: the eight-path bench at {corner}, " + (f"synthetic input {fin} Hz" if fin else f"code {code}"),
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f".param vdd={vdd}",
             f".include {ROOT}/cells/vco.spice"]
    if fin:
        fin = float(fin)
        vpp, vcm = float(env("vpp")), float(env("vcm"))
        period = 1.0 / fin
        lines.append(f"* synthetic: node pair k at -(k-1) x 45 degrees, {vpp} V differential peak-to-peak about {vcm} V")
        for k in range(1, 5):
            ph = -(k - 1) * 45.0
            lines.append(f"vsrc_p{k} src_p{k} 0 sin({vcm} {vpp / 4} {fin} 0 0 {ph})")
            lines.append(f"vsrc_n{k} src_n{k} 0 sin({vcm} {vpp / 4} {fin} 0 0 {ph + 180})")
    else:
        src = os.path.join(ROOT, "tests", "cases", "phases_in",
                           f"{corner}_code{code}" + ("" if vsg == 0.8 else f"_vsg{vsg:.1f}") + ".inc")
        if not os.path.isfile(src):
            print(f"no value: no recorded input for {corner} code {code} vsg {vsg:g} V ({os.path.relpath(src, ROOT)}; "
                  "tools/phases_inputs.py writes it from a tb_vco run)")
            return 1
        text = open(src).read()
        period = float(re.search(r"(?m)^\.param tper=(\S+)$", text).group(1))
        lines.append(f".include {src}")
    lines.append(f".include {ROOT}/benches/phases_block.inc")
    ring = " ".join(f"{p}={float(env(p))}u" for p in ("l1", "l2") if env(p))
    lines.append("xph vddp 0 en biasn p1 n1 p2 n2 p3 n3 p4 n4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 phases " + ring)
    tstop = T_EN + T_SETTLE + (WINDOW + 3) * period
    s1 = " ".join(f"v(xph.s1_{k})" for k in range(8))
    s2 = " ".join(f"v(xph.s2_{k})" for k in range(8))
    lets = [f"let s{j}_{k} = v(xph.s{j}_{k})" for j in (1, 2) for k in range(8)]
    lines += [".option method=gear reltol=1e-4",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "save v(p1) v(n1) v(p2) v(n2) v(p3) v(n3) v(p4) v(n4) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5)",
              "+ v(ph6) v(ph7) v(en) i(vidd) " + s1,
              "+ " + s2,
              f"tran {STEP} {tstop:.4e}"]
    lines += [f"let d{k} = v(p{k}) - v(n{k})" for k in range(1, 5)]
    lines += ["let idd = i(vidd)"] + lets
    lines += ["wrdata phases.dat d1 d2 d3 d4 v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(en) idd",
              "+ " + " ".join(f"s1_{k}" for k in range(8)) + " " + " ".join(f"s2_{k}" for k in range(8)),
              ".endc", ".end"]
    deck = os.path.join(run, "phases.sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    log = os.path.join(run, "phases.log")
    with open(log, "w") as f:
        done = subprocess.run(["ngspice", "-b", deck], cwd=run, stdout=f, stderr=subprocess.STDOUT)
    bad = re.findall(r"(?im)^.*(error|timestep too small|singular matrix).*$", open(log).read())
    if done.returncode != 0 or bad:
        print(f"no value: ngspice failed ({bad[:2] if bad else 'exit ' + str(done.returncode)}); see {log}")
        return 1
    sys.stdout.flush()
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "phases_post.py"), run]).returncode


sys.exit(main())
