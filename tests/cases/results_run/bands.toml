include = "tests/cases/results_run/limits.toml"

[[spec]]
name = "band1_f0_trimmed"
figure = "ac.f0_error_pct"
max = 2
unit = "%"
at = {band = 1}
about = "band 1: centre frequency after trim"

[[spec]]
name = "band1_noise"
figure = "noise.input_uvrms"
max = 30
unit = "uV"
at = {band = 1}
corners = ["tt"]
reason = "typical only"
stretch = true

[[spec]]
name = "band_change"
figure = "system.band_change_ready_us"
max = 1000
unit = "us"
at = {band = 1}

[[spec]]
name = "input_low_f0_trimmed"
figure = "ac.f0_error_pct"
max = 2
unit = "%"
at = {vin_shift = -0.1}
corners = ["ss_cold"]
reason = "the low end is hardest at ss_cold"
