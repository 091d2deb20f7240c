kind = "models"
kit = "ihp-sg13g2"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 13

[[spec]]
name = "imbalance"
figure = "ac.imbalance_db"
max = 1.0
samples = 3

[[spec]]
name = "power"
figure = "func.power_mw"
max = 12
at = {vdd = 1.2, temp = 27}

[[spec]]
name = "nf_stretch"
figure = "noise.nf_db"
max = 3.5
stretch = true
