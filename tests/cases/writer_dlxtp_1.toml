# Latch, transparent while GATE is high, for the Liberty writer's tests
name = "sky130_fd_sc_hd__dlxtp_1"

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "GATE"
direction = "input"
clock = true

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[storage]
kind = "latch"
state = ["IQ", "IQ_N"]
enable = "GATE"
data_in = "D"

[[arc]]
kind = "combinational"
related = "D"
pin = "Q"
sense = "positive_unate"
when = "GATE"
rows = [ { D = "R", GATE = "1", Q = "R" },
         { D = "F", GATE = "1", Q = "F" } ]

[[arc]]
kind = "rising_edge"
related = "GATE"
pin = "Q"
sense = "non_unate"
init = [ { GATE = "RF", D = "0", Q = "0" },
         { GATE = "RF", D = "1", Q = "1" } ]
rows = [ { GATE = "R", D = "1", Q = "R" },
         { GATE = "R", D = "0", Q = "F" } ]

[[arc]]
kind = "setup_falling"
related = "GATE"
pin = "D"
output = "Q"
init = [ { GATE = "1", D = "0", Q = "0" },
         { GATE = "1", D = "1", Q = "1" } ]
rows = [ { GATE = "F", D = "R", Q = "R" },
         { GATE = "F", D = "F", Q = "F" } ]

# D changes after GATE closes, and Q must keep the level it had
[[arc]]
kind = "hold_falling"
related = "GATE"
pin = "D"
output = "Q"
init = [ { GATE = "1", D = "1", Q = "1" },
         { GATE = "1", D = "0", Q = "0" } ]
rows = [ { GATE = "F", D = "R", Q = "F" },
         { GATE = "F", D = "F", Q = "R" } ]

[[arc]]
kind = "min_pulse_width"
related = "GATE"
pin = "GATE"
output = "Q"
init = { GATE = "RF", D = "0", Q = "0" }
rows = [ { GATE = "RF", D = "1", Q = "R" } ]

[[power]]
pin = "D"
init = { GATE = "RF", D = "0", Q = "0" }
rows = [ { D = "R", GATE = "0", Q = "0" },
         { D = "F", GATE = "0", Q = "0" } ]

[[leakage]]
state = { D = "0", GATE = "0", Q = "0" }
init = { GATE = "RF" }

[[leakage]]
state = { D = "1", GATE = "0", Q = "1" }
init = { GATE = "RF", D = "1" }

[[leakage]]
state = { D = "0", GATE = "1", Q = "0" }

[[leakage]]
state = { D = "1", GATE = "1", Q = "1" }
