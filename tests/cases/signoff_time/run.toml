# Synthetic sign-off run: every file of the project and of its run folder, by path
# Durations are applied after the files are written, as seconds from each log's birth to its last change

[files]
"build/signoff/embedded_amp/report.json" = """
{
 "version": "1.0",
 "name": "embedded_amp",
 "top": null,
 "verdict": "PASS",
 "release": false,
 "not_run": [],
 "figures": {
  "embedded_amp.area_um2": 1234.5
 },
 "checks": {
  "lvs": {
   "status": "pass",
   "seconds": 3.2,
   "items": [],
   "figures": {},
   "notes": []
  },
  "goals": {
   "status": "n/a",
   "seconds": 0.0,
   "items": [],
   "figures": {},
   "notes": [
    "no [[goal]] is listed"
   ]
  },
  "spec": {
   "status": "pass",
   "seconds": 30.6,
   "items": [],
   "figures": {},
   "notes": []
  },
  "faults": {
   "status": "pass",
   "seconds": 12.4,
   "items": [],
   "figures": {},
   "notes": []
  }
 },
 "inputs": {
  "benches/tail.sp": "1ccd7bc8ff54b0fd407ea51b243204a124080eb275eb5be880bd665bd35e3c7a",
  "build/gds/embedded_amp.gds": "0000000000000000000000000000000000000000000000000000000000000000"
 }
}
"""
"benches/tail.sp" = """
* tail bench of the synthetic run
.option klu
.end
"""
"build/signoff/embedded_amp/faults/ce_times_three_tail/build.log" = """
== writing cells and testbenches
"""
"build/signoff/embedded_amp/faults/ce_times_three_tail/build.log.cmd" = """
cd /tmp/copy && bash -eo pipefail -c 'make netlist'
"""
"build/signoff/embedded_amp/faults/ce_times_three_tail/patch.log" = """
patching file sizing/embedded_amp.yaml
"""
"build/signoff/embedded_amp/faults/ce_times_three_tail/patch.log.cmd" = """
cd /tmp/copy && patch -p1 --batch --forward -i faults/ce_times_three.patch
"""
"build/signoff/embedded_amp/faults/ce_times_three_tail/run/spec/tail/typ_temp_27/post.log" = """
figure = 1.0
"""
"build/signoff/embedded_amp/faults/ce_times_three_tail/run/spec/tail/typ_temp_27/post.log.cmd" = """
cd /project && bash -e -o pipefail -c 'python3 measure.py tail'
"""
"build/signoff/embedded_amp/faults/ce_times_three_tail/run/spec/tail/typ_temp_27/run.log" = """
Circuit: * run at tt

Using KLU as Direct Linear Solver
Note: Simulation executed from .control section
"""
"build/signoff/embedded_amp/faults/ce_times_three_tail/run/spec/tail/typ_temp_27/run.log.cmd" = """
cd run/build/signoff/embedded_amp/faults/ce_times_three_tail/run/spec/tail/typ_temp_27 && stdbuf -oL ngspice -b run/build/signoff/embedded_amp/faults/ce_times_three_tail/run/spec/tail/typ_temp_27/run.sp
"""
"build/signoff/embedded_amp/faults/ce_times_three_tail/run.log" = """
FAIL  spec         0 of 1 items passed, 10 s
SIGNOFF FAIL embedded_amp (not signed off): failed: spec
"""
"build/signoff/embedded_amp/faults/ce_times_three_tail/run.log.cmd" = """
cd /tmp/copy && /opt/signoff/bin/signoff run signoff/embedded_amp.toml --only =spec --out run/build/signoff/embedded_amp/faults/ce_times_three_tail/run -j 1 --seed 0 --items=step_tail
"""
"build/signoff/embedded_amp/faults/clean-5d41402a.log" = """
qcheck: PASS
"""
"build/signoff/embedded_amp/faults/clean-5d41402a.log.cmd" = """
cd /tmp/copy && bash -eo pipefail -c 'make qcheck'
"""
"build/signoff/embedded_amp/faults/solver_re1_twice_rs/command.log" = """
qcheck: FAIL
"""
"build/signoff/embedded_amp/faults/solver_re1_twice_rs/command.log.cmd" = """
cd /tmp/copy && bash -eo pipefail -c 'make qcheck'
"""
"build/signoff/embedded_amp/faults/solver_re1_twice_rs/patch.log" = """
patching file src/solver.py
"""
"build/signoff/embedded_amp/faults/solver_re1_twice_rs/patch.log.cmd" = """
cd /tmp/copy && patch -p1 --batch --forward -i faults/solver_re1_twice_rs.patch
"""
"build/signoff/embedded_amp/spec/ac/slow_temp_125/post.log" = """
figure = 1.0
"""
"build/signoff/embedded_amp/spec/ac/slow_temp_125/post.log.cmd" = """
cd /project && bash -e -o pipefail -c 'python3 measure.py ac'
"""
"build/signoff/embedded_amp/spec/ac/slow_temp_125/run.log" = """
Circuit: * run at tt

Using KLU as Direct Linear Solver
Note: Simulation executed from .control section
"""
"build/signoff/embedded_amp/spec/ac/slow_temp_125/run.log.cmd" = """
cd run/build/signoff/embedded_amp/spec/ac/slow_temp_125 && stdbuf -oL ngspice -b run/build/signoff/embedded_amp/spec/ac/slow_temp_125/run.sp
"""
"build/signoff/embedded_amp/spec/ac/typ_temp_27/post.log" = """
figure = 1.0
"""
"build/signoff/embedded_amp/spec/ac/typ_temp_27/post.log.cmd" = """
cd /project && bash -e -o pipefail -c 'python3 measure.py ac'
"""
"build/signoff/embedded_amp/spec/ac/typ_temp_27/run.log" = """
Circuit: * run at tt

Using KLU as Direct Linear Solver
Note: Simulation executed from .control section
"""
"build/signoff/embedded_amp/spec/ac/typ_temp_27/run.log.cmd" = """
cd run/build/signoff/embedded_amp/spec/ac/typ_temp_27 && stdbuf -oL ngspice -b run/build/signoff/embedded_amp/spec/ac/typ_temp_27/run.sp
"""
"build/signoff/embedded_amp/spec/op/typ_temp_27/run.log" = """
Circuit: * run at tt

Using KLU as Direct Linear Solver
Note: Simulation executed from .control section
"""
"build/signoff/embedded_amp/spec/op/typ_temp_27/run.log.cmd" = """
cd run/build/signoff/embedded_amp/spec/op/typ_temp_27 && stdbuf -oL ngspice -b run/build/signoff/embedded_amp/spec/op/typ_temp_27/run.sp
"""
"build/signoff/embedded_amp/spec/tail/typ_temp_27/post.log" = """
figure = 1.0
"""
"build/signoff/embedded_amp/spec/tail/typ_temp_27/post.log.cmd" = """
cd /project && bash -e -o pipefail -c 'python3 measure.py tail'
"""
"build/signoff/embedded_amp/spec/tail/typ_temp_27/run.log" = """
Circuit: * run at tt

Using KLU as Direct Linear Solver
Note: Simulation executed from .control section
"""
"build/signoff/embedded_amp/spec/tail/typ_temp_27/run.log.cmd" = """
cd run/build/signoff/embedded_amp/spec/tail/typ_temp_27 && stdbuf -oL ngspice -b run/build/signoff/embedded_amp/spec/tail/typ_temp_27/run.sp
"""
"build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_1/post.log" = """
figure = 1.0
"""
"build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_1/post.log.cmd" = """
cd /project && bash -e -o pipefail -c 'python3 measure.py tail'
"""
"build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_1/run.log" = """
Circuit: * run at tt

Using KLU as Direct Linear Solver
Note: Simulation executed from .control section
"""
"build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_1/run.log.cmd" = """
cd run/build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_1 && stdbuf -oL ngspice -b run/build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_1/run.sp
"""
"build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_2/post.log" = """
figure = 1.0
"""
"build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_2/post.log.cmd" = """
cd /project && bash -e -o pipefail -c 'python3 measure.py tail'
"""
"build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_2/run.log" = """
Circuit: * run at tt

Using KLU as Direct Linear Solver
Note: Simulation executed from .control section
"""
"build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_2/run.log.cmd" = """
cd run/build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_2 && stdbuf -oL ngspice -b run/build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_2/run.sp
"""
"build/signoff/embedded_amp/spice/.spiceinit" = """
set num_threads=1
set numdgt=10
"""
"build/signoff.txt" = """
signoff 1.0: embedded_amp (analog, ihp-sg13g2); logs in build/signoff/embedded_amp
PASS  lvs          1 of 1 items passed, 3 s
N/A   goals        no [[goal]] is listed
PASS  spec         4 of 4 items passed, 31 s
        note: a note under a check
PASS  faults       2 of 2 items passed, 12 s
figures: embedded_amp.area_um2=1234.5
SIGNOFF PASS embedded_amp: 3 passed; not applicable: goals
"""
"signoff/embedded_amp.limits.toml" = """
kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "step_tail"
figure = "tail.tail_pct"
max = 2.0

[[spec]]
name = "step_tail_mc"
figure = "tail.tail_pct"
max = 2.0
samples = 2
"""
"signoff/embedded_amp.toml" = """
include = "signoff/embedded_amp.limits.toml"

[[bench]]
name = "ac"
deck = "benches/ac.sp"
post = "python3 measure.py ac"

[[bench]]
name = "tail"
deck = "benches/tail.sp"
post = "python3 measure.py tail"

[[bench]]
name = "op"
deck = "benches/op.sp"

[[fault]]
name = "ce_times_three_tail"
patch = "faults/ce_times_three.patch"
build = "make netlist"
fails = "spec:step_tail"

[[fault]]
patch = "faults/solver_re1_twice_rs.patch"
command = "make qcheck"
says = "qcheck: FAIL"
"""

[durations.ac_heavy]
"build/signoff/embedded_amp/spec/ac/typ_temp_27/run.log" = 40.0
"build/signoff/embedded_amp/spec/ac/typ_temp_27/post.log" = 1.0
"build/signoff/embedded_amp/spec/ac/slow_temp_125/run.log" = 50.0
"build/signoff/embedded_amp/spec/ac/slow_temp_125/post.log" = 2.0
"build/signoff/embedded_amp/spec/tail/typ_temp_27/run.log" = 20.0
"build/signoff/embedded_amp/spec/tail/typ_temp_27/post.log" = 0.5
"build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_1/run.log" = 10.0
"build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_1/post.log" = 0.25
"build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_2/run.log" = 12.0
"build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_2/post.log" = 0.25
"build/signoff/embedded_amp/spec/op/typ_temp_27/run.log" = 3.0
"build/signoff/embedded_amp/faults/ce_times_three_tail/patch.log" = 0.5
"build/signoff/embedded_amp/faults/ce_times_three_tail/build.log" = 3.0
"build/signoff/embedded_amp/faults/ce_times_three_tail/run.log" = 10.0
"build/signoff/embedded_amp/faults/ce_times_three_tail/run/spec/tail/typ_temp_27/run.log" = 8.0
"build/signoff/embedded_amp/faults/ce_times_three_tail/run/spec/tail/typ_temp_27/post.log" = 0.5
"build/signoff/embedded_amp/faults/solver_re1_twice_rs/patch.log" = 0.2
"build/signoff/embedded_amp/faults/clean-5d41402a.log" = 1.5
"build/signoff/embedded_amp/faults/solver_re1_twice_rs/command.log" = 2.5

[durations.tail_heavy]
"build/signoff/embedded_amp/spec/ac/typ_temp_27/run.log" = 6.0
"build/signoff/embedded_amp/spec/ac/typ_temp_27/post.log" = 0.5
"build/signoff/embedded_amp/spec/ac/slow_temp_125/run.log" = 5.0
"build/signoff/embedded_amp/spec/ac/slow_temp_125/post.log" = 0.5
"build/signoff/embedded_amp/spec/tail/typ_temp_27/run.log" = 60.0
"build/signoff/embedded_amp/spec/tail/typ_temp_27/post.log" = 1.0
"build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_1/run.log" = 10.0
"build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_1/post.log" = 0.25
"build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_2/run.log" = 12.0
"build/signoff/embedded_amp/spec/tail/typ_temp_27_sample_2/post.log" = 0.25
"build/signoff/embedded_amp/spec/op/typ_temp_27/run.log" = 3.0
"build/signoff/embedded_amp/faults/ce_times_three_tail/patch.log" = 0.5
"build/signoff/embedded_amp/faults/ce_times_three_tail/build.log" = 3.0
"build/signoff/embedded_amp/faults/ce_times_three_tail/run.log" = 10.0
"build/signoff/embedded_amp/faults/ce_times_three_tail/run/spec/tail/typ_temp_27/run.log" = 8.0
"build/signoff/embedded_amp/faults/ce_times_three_tail/run/spec/tail/typ_temp_27/post.log" = 0.5
"build/signoff/embedded_amp/faults/solver_re1_twice_rs/patch.log" = 0.2
"build/signoff/embedded_amp/faults/clean-5d41402a.log" = 1.5
"build/signoff/embedded_amp/faults/solver_re1_twice_rs/command.log" = 20.0
