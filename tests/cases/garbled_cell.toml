name  = "sky130_fd_sc_hd__dlxtn_1"
kit   = "sky130A"
bench = "latch"
[pins.D
direction = "input"
