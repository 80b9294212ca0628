# A small limits file in the form of signoff/guphi.limits.toml, for tests/margins.test: two corners,
# rows of the vco bench (the range headroom's bounds), of the loop bench (one at tt only, one with a
# negative limit, one that a run voided), the logic (a limit of 0, a bench with no corners) and a
# bench not built.
kind = "models"
kit = "asap7"

[models]
no_liberty = "test case"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25
params = { rscale = 1.0, cscale = 1.0, cwire = 0.15e-15, vt_sigma = 0.015 }

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 100
params = { rscale = 1.2, cscale = 1.1, cwire = 0.15e-15, vt_sigma = 0.015 }

[[spec]]
name = "vco_low"
figure = "vco.f_low_ghz"
max = 3.5
unit = "GHz"

[[spec]]
name = "vco_high"
figure = "vco.f_high_ghz"
min = 4.5
unit = "GHz"

[[spec]]
name = "band_overlap"
figure = "vco.overlap_pct"
min = 20
unit = "%"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 24
unit = "mW"
corners = ["tt"]
reason = "at the typical corner alone"

[[spec]]
name = "lock"
figure = "loop.freq_err_ppm"
max = 100
unit = "ppm"

[[spec]]
name = "spur"
figure = "loop.spur_dbc"
max = -33
unit = "dBc"

[[spec]]
name = "lock_time"
figure = "loop.lock_us"
max = 3
unit = "us"
stretch = true

[[spec]]
name = "logic"
figure = "logic.failures"
max = 0
unit = "failures"
corners = ["tt"]
reason = "no transistor corner bears on it"

[[spec]]
name = "pi_inl"
figure = "pi_mc.inl_ps"
max = 4
unit = "ps"
