kind = "models"
kit = "sky130hd"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[library]
cells = [
  "sky130_fd_sc_hd__a21oi_1",
  "sky130_fd_sc_hd__mux2i_2",
  "sky130_fd_sc_hd__fa_1",
  "sky130_fd_sc_hd__ebufn_4",
  "sky130_fd_sc_hd__sdfxtp_1",
  "sky130_fd_sc_hd__buf_8",
]

[limits]
arc_error_pct = 5
arc_error_ps = 2
reference_extracted_pct = 10
reference_plain_pct = 25
