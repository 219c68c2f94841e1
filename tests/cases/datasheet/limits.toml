# limits for tests/test_datasheet.py
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 2.375
temp = -40

[[corner]]
name = "fast"
process = "ff"
vdd = 2.625
temp = 105

[[spec]]
name = "swing"
figure = "chain.swing_vpp"
min = 0.5
unit = "V"
about = "Output swing per side"

[[spec]]
name = "gain"
figure = "chain.gain_db"
min = 20
unit = "dB"
about = "Small-signal gain"

[[spec]]
name = "jitter_mismatch"
figure = "chain.dj_ps"
max = 6
unit = "ps"
samples = 3
about = "Jitter with mismatch"

[[spec]]
name = "power"
figure = "chain.power_mw"
max = 250
unit = "mW"
corners = ["tt"]
reason = "typical corner only"
about = "Power"

[[spec]]
name = "model_swing"
figure = "model.swing_error_pct"
max = 5
unit = "%"
about = "Model against transistors, output swing"

[[spec]]
name = "crossing_high"
figure = "chain.high_pct"
min = 65
unit = "%"
stretch = true
about = "Highest eye crossing"
