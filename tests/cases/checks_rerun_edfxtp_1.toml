# Every timing check of the enable flop characterised afresh with the middles of wide intervals judged,
# to see whether its tables, refined before that rule, come out the same; every other table is read
# from the committed library.
committed = "lib/tt/ustrip_tt.lib"

[[cell]]
name = "sky130_fd_sc_hd__edfxtp_1"
arcs = [ { kind = "setup_rising", related = "CLK", pin = "D" },
         { kind = "hold_rising", related = "CLK", pin = "D" },
         { kind = "setup_rising", related = "CLK", pin = "DE" },
         { kind = "hold_rising", related = "CLK", pin = "DE" },
         { kind = "min_pulse_width", related = "CLK", pin = "CLK" } ]
