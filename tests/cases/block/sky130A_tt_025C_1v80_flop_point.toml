# -----------------------------------------------------------------------------
# sky130A_tt_025C_1v80_flop_point.toml : scan flop, two-state tables at one point
# -----------------------------------------------------------------------------

kit    = "sky130A"
corner = "tt"
vdd    = 1.80
temp   = 25
cells  = ["sky130_fd_sc_hd__sedfxtp_4"]

[options]
method = "gear"
reltol = 1e-4

# CLK to Q and the SCE setup under DE each have two side states, so every
# table below is the larger of two decks at its single point
[sample]
sky130_fd_sc_hd__sedfxtp_4 = ["CLK_Q_rising_edge", "SCE_DE_setup_rise"]

[block.sky130_fd_sc_hd__sedfxtp_4]
CLK_Q_rising_edge = {rows = [0, 0], columns = [0, 0]}
SCE_DE_setup_rise = {rows = [0, 0], columns = [0, 0]}
