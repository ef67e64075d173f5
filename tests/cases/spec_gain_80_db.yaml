# The real specification with a gain at dc of 80 dB
block: embedded_amp
kit: ihp-sg13g2

gain_dc_db: 80.0
gain_dc_tolerance_db: 1.0
source_resistance_ohm: 50.0
load_capacitance_f: 100.0e-15

supply:
  nominal_v: 3.3
  min_v: 3.135
  max_v: 3.465
  current_max_a: 8.0e-3

temperature_c:
  min: -40.0
  max: 125.0

output_swing_vpp: 0.4
input_dc_level: vref_in

gain_transistor:
  nx_min: 8
  current_a: 3.0e-3
  vce_min_v: 0.8
  vce_max_v: 1.2

vce_limit_v: 1.5

crossover:
  tau_min_s: 10.0e-9
  tau_max_s: 50.0e-9

trim:
  bits: 3

signoff_margin:
  gain_dc: 0.05
  gain_deviation: 0.1
  bandwidth: 1.6
  supply_current: 0.2
  vce_max: 0.02
  step_tail: 0.3
  gain_vce_static: 0.01
  trim_network: 0.05
  full_swing: 0.002
  full_swing_step: 0.002
