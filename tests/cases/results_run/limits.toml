[[spec]]
name = "f0_trimmed"
figure = "ac.f0_error_pct"
max = 2
unit = "%"
about = "centre frequency after trim"

[[spec]]
name = "f0_mismatch"
figure = "ac.f0_error_pct"
max = 2
unit = "%"

[[spec]]
name = "gain_mismatch"
figure = "ac.peak_gain_db"
min = 16.5
max = 19.5
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.input_uvrms"
max = 30
unit = "uV"
stretch = true

[[spec]]
name = "loops"
figure = "cmfb_loop.phase_margin_deg"
min = 45
unit = "deg"

[[spec]]
name = "agreement"
figure = "model.f0_error_pct"
max = 2
unit = "%"
