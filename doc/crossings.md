# Supply and temperature crossings

The locked corners hold the supply at 3.3 V. The shortest testbenches were therefore also run once
outside CI, at both ends of the supply range (3.135 V and 3.465 V) and at both ends of the temperature
range (-40 C and 125 C). The runs covered all seven corners, so every pairing appears: slow and cold,
fast and hot, and resistors against transistors. They used the RC-extracted netlist (wire resistance
and capacitance) of commit 9542c41, with trim code 4 in every bench but trim and no mismatch:

```
signoff sim signoff/embedded_amp.toml ac step tail trim --samples 0 --at vdd=3.135,3.465 --at temp=-40,125
signoff sim signoff/embedded_amp.toml op --at vdd=3.135,3.465 --at temp=-40,125
```

Every bench ran 28 times and every row held. The gain at dc is the slope of the dc transfer, the gain
deviation and the bandwidth come from .ac joined to transient sines, and the full step is sized for
0.4 Vpp at 7 dB (the measurements are described in the datasheet's notes). The same runs on commit
36070b4, with the gain at dc read from .ac at 10 Hz and the step sized from the design gain, gave
7.32 dB, 0.43 dB, 4.32 GHz and 1.64 % for the first four rows below. The runs on commit 96eeacc
missed gain_dc with 6.95 dB (by .ac) at hbt_slow_res_low, 125 C, 3.135 V; commit 33604f8 mended
that by drawing each ladder's units so that the whole R_C2/R_E2 stays the unit ratio with its routes.

| Row | Limit | Worst | Where |
|---|---|---|---|
| gain_dc | 7 dB to 9 dB | 7.11 dB | hbt_slow_res_low, 125 C, 3.135 V |
| gain_deviation | at most 1.5 dB | 0.25 dB | slow, 125 C, 3.135 V |
| bandwidth | at least 4 GHz | 4.49 GHz | slow, 125 C, 3.135 V |
| step_tail | at most 2 % | 1.63 % | hbt_slow_res_low, 125 C, 3.135 V |
| supply_current | at most 8 mA | 6.74 mA | fast, 125 C, 3.465 V |
| vce_max | at most 1.5 V | 1.44 V | fast, 125 C, 3.465 V |
| full_swing and full_swing_step (project rows) | at least 0.4 Vpp | 0.404 Vpp | hbt_slow_res_low, 125 C, 3.135 V |
| trim_network (project row) | at most 0.5 steps | 0.386 steps | hbt_slow_res_low, 125 C, 3.135 V |
| rise_time (stretch) | at most 100 ps | 76.0 ps | slow, 125 C, 3.135 V |
| gain_vce_static (project row) | 0.8 V to 1.2 V | 0.85 V to 1.07 V | lowest at fast, 125 C, 3.135 V |

The low supply at 125 C is the hardest place for gain, bandwidth, the tail, the swing and the trim
network, and the smallest margin is the gain at dc (0.11 dB). The high supply at 125 C gives the
largest VCE.
