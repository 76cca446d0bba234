kit    = "nokit"
corner = "tt"
vdd    = 1.8
temp   = 25
cells  = ["sky130_fd_sc_hd__dlxtn_1"]
