"""Result lines of `signoff sim`"""

import re
from decimal import Decimal

SUFFIXES = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "k": 3, "meg": 6}


def spice_number(text):
    """The value of a number written with an optional SPICE suffix (2.2u, 10m, 1e-09).

    The suffix scales in decimal, so that 4.7u reads as 4.7e-06 and not as 4.7 times 1e-06.
    """
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(Decimal(match[1]).scaleb(SUFFIXES.get(match[2], 0)))


def parse_line(line, bench):
    """Corner, conditions and figures of one result line of a bench, or None for any other line.

    A figure printed more than once shows as its range, and the least value is kept.
    """
    match = re.match(rf"^{re.escape(bench)} (\S+)(.*?): (.*)$", line.strip())
    if not match:
        return None
    conditions = dict(word.split("=", 1) for word in match[2].split())
    figures = {}
    for word in match[3].split(", "):
        name, value = word.split("=", 1)
        figures[name] = min(float(part) for part in value.split(".."))
    return match[1], conditions, figures


def bench_results(stdout, bench, corner):
    """Each result line of a bench at one corner in a run's output, as (conditions, figures, text).

    figures is None where the line carries no figures that can be read, and text is then what it said instead.
    """
    for line in stdout.splitlines():
        match = re.match(rf"^{re.escape(bench)} {re.escape(corner)}((?: \S+=\S+)*): (.*)$", line.strip())
        if not match:
            continue
        conditions = dict(word.split("=", 1) for word in match[1].split())
        try:
            figures = parse_line(line, bench)[2] or None
        except ValueError:
            figures = None
        yield conditions, figures, match[2]


def first_figures(stdout, bench, corner, wanted):
    """The figures of a bench's first result line at one corner, or a ValueError that says what it printed.

    A line without every wanted figure, or no line at all, is no value.
    """
    for _, figures, text in bench_results(stdout, bench, corner):
        if figures is None or any(name not in figures for name in wanted):
            raise ValueError(text[:200])
        return figures
    raise ValueError("no result line")
