import os
import re
import sys

import measure
from measure import MeasureError

FIGURE = re.compile(r'^([a-z_]+) = (\S+)\s*$')
TOTAL = re.compile(r'^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%\s*$')


def read(path):
    if not os.path.isfile(path):
        raise MeasureError(f'{path}: missing')
    with open(path) as f:
        return f.read()


def printed(text, name, where):
    """The one value that a report printed as NAME = NUMBER."""
    values = [match.group(2) for match in map(FIGURE.match, text.splitlines()) if match and match.group(1) == name]
    if len(values) != 1:
        raise MeasureError(f'{where}: {len(values)} lines of {name}, expected one')
    try:
        return float(values[0])
    except ValueError:
        raise MeasureError(f'{where}: {name} = {values[0]} is not a number') from None


def route_violations(text):
    """Violations listed in the detailed router's report, one 'violation type' line each."""
    return sum(1 for line in text.splitlines() if line.strip().startswith('violation type'))


def power(text, where):
    """Leakage and total of the design from report_power's Total line, in W."""
    totals = [match for match in map(TOTAL.match, text.splitlines()) if match]
    if len(totals) != 1:
        raise MeasureError(f'{where}: {len(totals)} Total lines in the power report, expected one')
    try:
        leakage, total = float(totals[0].group(3)), float(totals[0].group(4))
    except ValueError:
        raise MeasureError(f'{where}: unreadable Total line in the power report') from None
    return leakage, total


def main(work, drc_report):
    slow = read(os.path.join(work, 'slow.log'))
    fast = read(os.path.join(work, 'fast.log'))
    figures = {
        'slack_slow_ns': printed(slow, 'setup_slack_ns', 'slow'),
        'slack_fast_ns': printed(fast, 'setup_slack_ns', 'fast'),
        'hold_slack_ns': min(printed(slow, 'hold_slack_ns', 'slow'), printed(fast, 'hold_slack_ns', 'fast')),
    }
    antenna = printed(slow, 'antenna_violations', 'slow')
    routing = route_violations(read(drc_report))
    figures['violations'] = routing + antenna
    leakage, total = power(read(os.path.join(work, 'power.log')), 'power')
    figures['logic_power_nw'] = 1e9 * total
    figures['logic_leakage_nw'] = 1e9 * leakage
    print(f'# routing violations {routing}, antenna violations {antenna:.0f}')
    for name, value in figures.items():
        print(f'{name} = {value:.4g}')


if __name__ == '__main__':
    if len(sys.argv) != 3:
        print('usage: flow.py WORK_FOLDER DRC_REPORT', file=sys.stderr)
        sys.exit(2)
    measure.command('flow', main, *sys.argv[1:])
