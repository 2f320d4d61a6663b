# Cells the mapped netlist of gated_bank must hold
top = "gated_bank"
logic = ["sky130_fd_sc_hd__clkinv_2", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__clkbuf_4"]

# one gate in front of the four bank flops
[[cell]]
name = "sky130_fd_sc_hd__dlclkp_2"
origin = "mapped"
count = 1

[[cell]]
name = "sky130_fd_sc_hd__dfrtp_4"
origin = "mapped"
count = 4

[[cell]]
name = "sky130_fd_sc_hd__edfxtp_1"
origin = "mapped"
count = 1

[[cell]]
name = "sky130_fd_sc_hd__dlxtp_1"
origin = "mapped"
count = 1

# Yosys does not infer scan
[[cell]]
name = "sky130_fd_sc_hd__sdfxtp_1"
origin = "instantiated"
count = 1
