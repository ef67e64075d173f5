# A list where a mapping is expected
- block: embedded_amp
- kit: ihp-sg13g2
