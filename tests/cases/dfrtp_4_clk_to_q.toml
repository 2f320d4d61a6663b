# CLK to Q of the reset flip-flop alone, for the test of initial phases.
# Row 1 clears Q with a RESET_B pulse; row 2 clocks a 1 into it first.
name = "sky130_fd_sc_hd__dfrtp_4"

[[pin]]
name = "CLK"
direction = "input"
clock = true

[[pin]]
name = "D"
direction = "input"

[[pin]]
name = "RESET_B"
direction = "input"

[[pin]]
name = "Q"
direction = "output"
function = "IQ"

[[arc]]
kind = "rising_edge"
related = "CLK"
pin = "Q"
sense = "non_unate"
init = [ { RESET_B = "FR", D = "1", Q = "0" },
         { CLK = "RF", D = "1", RESET_B = "1", Q = "1" } ]
rows = [ { CLK = "R", D = "1", RESET_B = "1", Q = "R" },
         { CLK = "R", D = "0", RESET_B = "1", Q = "F" } ]

# The two states before the edges, for the quiet check
[[leakage]]
state = { RESET_B = "1", CLK = "0", D = "1", Q = "0" }
init = { RESET_B = "FR", D = "1" }

[[leakage]]
state = { RESET_B = "1", CLK = "0", D = "0", Q = "1" }
init = { CLK = "RF", D = "1" }
