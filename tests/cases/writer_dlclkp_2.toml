# Clock gate with a latch open while CLK is low, for the Liberty writer's tests
name = "sky130_fd_sc_hd__dlclkp_2"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "GATE"
direction = "input"

[[pin]]
name = "GCLK"
direction = "output"
clock = true

[storage]
kind = "clock_gate"
gating = "latch_posedge"
clock_pin = "CLK"
enable_pin = "GATE"
out_pin = "GCLK"

[[arc]]
kind = "combinational"
related = "CLK"
pin = "GCLK"
sense = "positive_unate"
init = { GATE = "1" }
rows = [ { CLK = "R", GATE = "1", GCLK = "R" },
         { CLK = "F", GATE = "1", GCLK = "F" } ]

[[arc]]
kind = "setup_rising"
related = "CLK"
pin = "GATE"
output = "GCLK"
rows = [ { CLK = "R", GATE = "R", GCLK = "R" } ]

# GATE falls after CLK rises, and GCLK must still pulse
[[arc]]
kind = "hold_rising"
related = "CLK"
pin = "GATE"
output = "GCLK"
rows = [ { CLK = "R", GATE = "F", GCLK = "R" } ]

[[arc]]
kind = "min_pulse_width"
related = "CLK"
pin = "CLK"
output = "GCLK"
init = { GATE = "1" }
rows = [ { CLK = "RF", GATE = "1", GCLK = "R" } ]

# GATE moves while the latch is closed, so GCLK holds
[[power]]
pin = "GATE"
init = [ { CLK = "R", GATE = "0" },
         { CLK = "R", GATE = "1" } ]
rows = [ { GATE = "R", CLK = "1", GCLK = "0" },
         { GATE = "F", CLK = "1", GCLK = "1" } ]

[[leakage]]
state = { CLK = "0", GATE = "0", GCLK = "0" }

[[leakage]]
state = { CLK = "0", GATE = "1", GCLK = "0" }

[[leakage]]
state = { CLK = "1", GATE = "1", GCLK = "1" }
init = { CLK = "R", GATE = "1" }

[[leakage]]
state = { CLK = "1", GATE = "0", GCLK = "0" }
init = { CLK = "R", GATE = "0" }
