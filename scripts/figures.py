"""'name = number' lines of a bench log."""
import re

LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


def read_figures(text):
    """Each name's last printed value, as text."""
    figures = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match:
            figures[match[1]] = match[2]
    return figures
