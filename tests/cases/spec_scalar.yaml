# Plain text, not a mapping
embedded_amp on ihp-sg13g2
