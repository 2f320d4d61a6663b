"""Group lookup in a Liberty text, for the planted-fault scripts."""
import re
import sys


def body(text, start, end, kind, name=None, holding=()):
    """Span of the body of the first `kind (name) {` group between start and
    end whose body holds every pattern of `holding`. No name takes any."""
    label = r'[^)]*' if name is None else r'\s*"?' + re.escape(name) + r'"?\s*'
    opening = re.compile(r'\b' + kind + r'\s*\(' + label + r'\)\s*\{')
    for found in opening.finditer(text, start, end):
        depth = 1
        position = found.end()
        while depth and position < end:
            depth += {'{': 1, '}': -1}.get(text[position], 0)
            position += 1
        if depth:
            break
        span = (found.end(), position - 1)
        if all(re.search(pattern, text[span[0]:span[1]]) for pattern in holding):
            return span
    sys.exit(f'no {kind} ({name or ""}) group holding {list(holding)}')


def attribute(name, value):
    return r'\b' + name + r'\s*:\s*"?' + re.escape(value) + r'"?\s*;'


def timing(text, cell, pin, related, timing_type):
    """Span of a pin's timing group for one related pin and timing_type."""
    cell_body = body(text, 0, len(text), 'cell', cell)
    pin_body = body(text, *cell_body, 'pin', pin)
    return body(text, *pin_body, 'timing', None, (attribute('related_pin', related), attribute('timing_type', timing_type)))
