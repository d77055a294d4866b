include = "signoff/dose-trace.limits.toml"

[[corner]]
name = "tt"
lib = ["build/lib/dose_trace__tt.lib"]

[library]
netlist = "build/netlists/{corner}/{cell}.sp"

[[cell]]
name = "sky130_fd_sc_hd__inv_1"

[[cell]]
name = "sky130_fd_sc_hd__nand2_1"

[spice]
include = ["build/models/tt/devices.spice"]
