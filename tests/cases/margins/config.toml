# A configuration in the form of signoff/guphi.toml, for tests/margins.test.
include = "tests/cases/margins/limits.toml"

[[bench]]
name = "vco"
command = "tclsh benches/vco.tcl"
cell = ["ring_stage", "phase_buf",
        "pi_mux"]
minutes = 45

[[bench]]
# the longest: it must come first in the list of jobs
name = "loop"
command = "tclsh benches/loop.tcl"
cell = ["pfd"]
minutes = 60

[[bench]]
name = "logic"
command = "tclsh benches/logic.tcl"
no_corners = "the logic's own bench"
minutes = 20
