# -----------------------------------------------------------------------------
# sky130A_tt_025C_1v80_latch_resume.toml : latch sample for the resume test
# -----------------------------------------------------------------------------

kit    = "sky130A"
corner = "tt"
vdd    = 1.80
temp   = 25
cells  = ["sky130_fd_sc_hd__dlxtn_1"]

[options]
method = "gear"
reltol = 1e-4

# D to Q at the fastest slew and lightest load, the closing setup of a rising
# D at the fastest slews and the pin capacitances, one deck each
[sample]
sky130_fd_sc_hd__dlxtn_1 = ["D_Q_combinational", "D_setup_rise", "capacitance"]

[block.sky130_fd_sc_hd__dlxtn_1]
D_Q_combinational = {rows = [0, 0], columns = [0, 0]}
D_setup_rise      = {rows = [0, 0], columns = [0, 0]}
