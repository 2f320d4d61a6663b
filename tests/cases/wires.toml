# Test wires for extraction. Widths, spacings and via rules come from the kit's
# Magic technology file; a width factor multiplies the layer's minimum width.
# The straight wires are ring stage wires: clkinv_2 driving clkinv_2.

[straight]
layers = ["met1", "met2", "met3"]
width_factors = [1, 2]
lengths_um = [20, 100, 500, 2000]
driver = { cell = "sky130_fd_sc_hd__clkinv_2", pin = "Y" }
receiver = { cell = "sky130_fd_sc_hd__clkinv_2", pin = "A" }

# Clock-gate trunk of the register bank
[[tree]]
name = "cg_trunk_16"
trunk_layer = "met3"
branch_layer = "met2"
trunk_um = 1000
branch_um = 10
sinks = 16
shielded = true
driver = { cell = "sky130_fd_sc_hd__dlclkp_2", pin = "GCLK" }
receiver = { cell = "sky130_fd_sc_hd__dfrtp_4", pin = "CLK" }

# Levels of a clock tree, clkbuf_4 driving clkbuf_4
[[tree]]
name = "clk_tree_4"
trunk_layer = "met3"
branch_layer = "met2"
trunk_um = 100
branch_um = 10
sinks = 4
shielded = false
driver = { cell = "sky130_fd_sc_hd__clkbuf_4", pin = "X" }
receiver = { cell = "sky130_fd_sc_hd__clkbuf_4", pin = "A" }

[[tree]]
name = "clk_tree_8"
trunk_layer = "met3"
branch_layer = "met2"
trunk_um = 500
branch_um = 10
sinks = 8
shielded = false
driver = { cell = "sky130_fd_sc_hd__clkbuf_4", pin = "X" }
receiver = { cell = "sky130_fd_sc_hd__clkbuf_4", pin = "A" }

[[tree]]
name = "clk_tree_16"
trunk_layer = "met3"
branch_layer = "met2"
trunk_um = 2000
branch_um = 10
sinks = 16
shielded = true
driver = { cell = "sky130_fd_sc_hd__clkbuf_4", pin = "X" }
receiver = { cell = "sky130_fd_sc_hd__clkbuf_4", pin = "A" }

# Fan-out of a ring stage
[[tree]]
name = "ring_fan_4"
trunk_layer = "met3"
branch_layer = "met2"
trunk_um = 100
branch_um = 10
sinks = 4
shielded = false
driver = { cell = "sky130_fd_sc_hd__clkinv_2", pin = "Y" }
receiver = { cell = "sky130_fd_sc_hd__clkinv_2", pin = "A" }

[[tree]]
name = "ring_fan_8"
trunk_layer = "met3"
branch_layer = "met2"
trunk_um = 500
branch_um = 10
sinks = 8
shielded = true
driver = { cell = "sky130_fd_sc_hd__clkinv_2", pin = "Y" }
receiver = { cell = "sky130_fd_sc_hd__clkinv_2", pin = "A" }
