# Deliberate test bug: swaps the rise and fall hold tables of dfrtp_4 in the
# built Liberty, which the one-point constraint check must catch.
import sys

from liberty_groups import timing

path = sys.argv[1] if len(sys.argv) > 1 else 'build/lib/tt/ustrip_tt.lib'
text = open(path).read()
start, end = timing(text, 'sky130_fd_sc_hd__dfrtp_4', 'D', 'CLK', 'hold_rising')
group = text[start:end]
if 'rise_constraint' not in group or 'fall_constraint' not in group:
    sys.exit('the hold group lacks a rise or a fall table')
group = group.replace('rise_constraint', 'swap_constraint').replace('fall_constraint', 'rise_constraint').replace('swap_constraint', 'fall_constraint')
open(path, 'w').write(text[:start] + group + text[end:])
print(f'{path}: swapped the rise and fall hold tables of sky130_fd_sc_hd__dfrtp_4')
