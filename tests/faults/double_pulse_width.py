# Deliberate test bug: doubles the minimum high pulse width of CLK on dfrtp_4
# in the built Liberty, which the one-point constraint check must catch.
import re
import sys

from liberty_groups import body, timing

path = sys.argv[1] if len(sys.argv) > 1 else 'build/lib/tt/ustrip_tt.lib'
text = open(path).read()
start, end = body(text, *timing(text, 'sky130_fd_sc_hd__dfrtp_4', 'CLK', 'CLK', 'min_pulse_width'), 'rise_constraint')
values = re.search(r'\bvalues\s*\((.*?)\)\s*;', text[start:end], re.S)
if values is None:
    sys.exit('the pulse-width table has no values')
doubled = re.sub(r'-?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?', lambda number: f'{2 * float(number.group()):.6f}', values.group(1))
first, last = start + values.start(1), start + values.end(1)
open(path, 'w').write(text[:first] + doubled + text[last:])
print(f'{path}: doubled the CLK high pulse width of sky130_fd_sc_hd__dfrtp_4')
