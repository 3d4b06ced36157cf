"""Prints frequency, swing and phase spacing from what `signoff sim ... tb_vco` printed (make tb)."""
import re
import sys

text = open(sys.argv[1]).read()
names = [("f_ghz", "frequency", "GHz"), ("swing_min_mv", "least differential swing", "mV pk-pk"),
         ("phase_err_deg", "worst phase spacing error from 45 deg", "deg"), ("start_ns", "start-up", "ns"),
         ("idd_ma", "supply current", "mA"), ("div_ratio", "prescaler ratio", "")]
found = False
for line in text.splitlines():
    m = re.match(r"^tb_vco (\S+.*?): (.*)$", line)
    if not m:
        continue
    values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", m.group(2)))
    print(f"tb_vco at {m.group(1)} (schematic):")
    for key, label, unit in names:
        print(f"  {label:40s} {values.get(key, 'no value'):>10s} {unit}")
    found = True
if not found:
    print("tb_vco printed no figures; see the log above")
    sys.exit(1)
