# Stage bench: the driver arcs, and the nets of the CI sample.
# Each input slew is the geometric middle of the table's slew interval that
# holds the value given here, so it never lies on a grid line.

sample_slew_ps = 100
full_slews_ps = [30, 600]

arcs = [
    { cell = "sky130_fd_sc_hd__clkinv_2", related = "A", pin = "Y" },
    { cell = "sky130_fd_sc_hd__clkbuf_4", related = "A", pin = "X" },
    { cell = "sky130_fd_sc_hd__nand2_1", related = "A", pin = "Y" },
    { cell = "sky130_fd_sc_hd__nand2_1", related = "B", pin = "Y" },
    { cell = "sky130_fd_sc_hd__dlclkp_2", related = "CLK", pin = "GCLK" },
    { cell = "sky130_fd_sc_hd__dfrtp_4", related = "CLK", pin = "Q" },
    { cell = "sky130_fd_sc_hd__dfrtp_4", related = "RESET_B", pin = "Q" },
    { cell = "sky130_fd_sc_hd__sdfxtp_1", related = "CLK", pin = "Q" },
    { cell = "sky130_fd_sc_hd__edfxtp_1", related = "CLK", pin = "Q" },
    { cell = "sky130_fd_sc_hd__dlxtp_1", related = "D", pin = "Q" },
    { cell = "sky130_fd_sc_hd__dlxtp_1", related = "GATE", pin = "Q" },
]

[sample]
# Every arc on each of these that it can drive: the clock-gate trunk, two
# other trees, and straight wires on three layers and of three lengths
nets = ["cg_trunk_16", "clk_tree_4", "ring_fan_8", "m1_min_500_shielded", "m2_2x_100_open", "m3_min_2000_open"]

# The stages of the planted faults, which the sample must hold
stages = [
    { cell = "sky130_fd_sc_hd__clkinv_2", related = "A", pin = "Y", net = "m1_min_2000_shielded" },
    { cell = "sky130_fd_sc_hd__dfrtp_4", related = "CLK", pin = "Q", net = "m2_min_2000_shielded" },
]
