# Unclosed flow mapping
block: embedded_amp
kit: ihp-sg13g2
supply: {nominal_v: 3.3, min_v: 3.135
