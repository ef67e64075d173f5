# bias.i_gain_a given as text
npn:
  q2:
    nx: 8
bias:
  i_gain_a: "3 mA"
  vce_gain_v: 1.03093
figures:
  whole_re1_ohm: 136.2689
  rs_ohm: 136.3959
  fixed_re1_ohm: 13.8575
  whole_rc1_ohm: 352.9683
  rc2_ohm: 204.7925
  re2_ohm: 76.684
  tau_c_s: 1.0999741323418929e-08
  tau_e_s: 1.099993185118684e-08
