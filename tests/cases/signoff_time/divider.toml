# Synthetic sign-off run of one bench, a resistive divider, at typ and 27 C, for the KLU and Sparse runs

[files]
"signoff/embedded_amp.toml" = """
[[bench]]
name = "divider"
deck = "benches/divider.sp"
post = "python3 post.py"
"""
"post.py" = """
import os
from pathlib import Path

rows = [line.split() for line in (Path(os.environ["SIGNOFF_DIR"]) / "divider.dat").read_text().splitlines() if line.strip()]
print("post: read divider.dat")
print(f"out_ratio = {float(rows[-1][-1]) / 3.3:.6g}")
"""
"build/signoff/embedded_amp/report.json" = """
{"verdict": "PASS", "checks": {"spec": {"status": "pass", "seconds": 1.0}}, "inputs": {}}
"""
"build/signoff/embedded_amp/spice/.spiceinit" = """
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
osdi /opt/pdk/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
"""
"build/signoff/embedded_amp/spec/divider/typ_temp_27/cells.spice" = """
* The cells of bench divider
.subckt divider top out
r1 top out 2k
r2 out 0 1k
.ends
"""
"build/signoff/embedded_amp/spec/divider/typ_temp_27/run.sp" = """
* run at tt, 3.3 V, 27 C
.option seed=1 reltol=1e-4
.temp 27
.include cells.spice
.option klu
vcc vcc 0 3.3
xdut vcc out divider
.control
set num_threads=1
op
let out_v = v(out)
print out_v
wrdata divider.dat out_v
.endc
.end
"""
"build/signoff/embedded_amp/spec/divider/typ_temp_27/run.log" = """
Using KLU as Direct Linear Solver
out_v = 1.1000000000e+00
"""
"build/signoff/embedded_amp/spec/divider/typ_temp_27/post.log.cmd" = """
cd /project && bash -e -o pipefail -c 'python3 post.py'
"""
"build/signoff/embedded_amp/spec/divider/typ_temp_27/post.log" = """
out_ratio = 0.333333
"""
