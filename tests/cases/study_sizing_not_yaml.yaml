npn:
  q2: {nx: 8
bias:
  i_gain_a: [0.003
