# A made-up flip-flop for the Liberty read-back tests, with a high pulse only
name = "nokit_dff"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[storage]
kind = "ff"
state = ["IQ", "IQ_N"]
clocked_on = "CLK"
next_state = "D"

[[arc]]
kind = "rising_edge"
related = "CLK"
pin = "Q"
sense = "non_unate"
init = [ { CLK = "RF", D = "0", Q = "0" },
         { CLK = "RF", D = "1", Q = "1" } ]
rows = [ { CLK = "R", D = "1", Q = "R" },
         { CLK = "R", D = "0", Q = "F" } ]

[[arc]]
kind = "setup_rising"
related = "CLK"
pin = "D"
output = "Q"
init = [ { CLK = "RF", D = "0", Q = "0" },
         { CLK = "RF", D = "1", Q = "1" } ]
rows = [ { CLK = "R", D = "R", Q = "R" },
         { CLK = "R", D = "F", Q = "F" } ]

[[arc]]
kind = "min_pulse_width"
related = "CLK"
pin = "CLK"
output = "Q"
init = { CLK = "RF", D = "0", Q = "0" }
rows = [ { CLK = "RF", D = "1", Q = "R" } ]

[[power]]
pin = "D"
init = [ { CLK = "RF", D = "0", Q = "0" },
         { CLK = "RF", D = "1", Q = "1" } ]
rows = [ { D = "R", CLK = "0", Q = "0" },
         { D = "F", CLK = "0", Q = "1" } ]

[[leakage]]
state = { CLK = "0", D = "0", Q = "0" }
init = { CLK = "RF", D = "0" }

[[leakage]]
state = { CLK = "0", D = "1", Q = "1" }
init = { CLK = "RF", D = "1" }

[[leakage]]
state = { CLK = "1", D = "1", Q = "1" }
init = { CLK = "R", D = "1" }
