block: embedded_amp
kit: ÿþ
