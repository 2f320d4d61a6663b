# Cells the mapped netlist of lfsr7 must hold
top = "lfsr7"
logic = ["sky130_fd_sc_hd__clkinv_2", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__clkbuf_4"]

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_4"
origin = "mapped"
count = 7
