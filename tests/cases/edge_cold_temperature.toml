kit    = "sky130A"
corner = "tt"
vdd    = 1.8
temp   = -40
cells  = ["sky130_fd_sc_hd__dlxtn_1"]
