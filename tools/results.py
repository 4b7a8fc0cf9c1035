"""Writes the results table of README.md from the last `signoff run` of each configuration in signoff/."""
import csv
import json
import re
import sys
import tomllib

CORNERS = ['tt', 'slow_cold', 'fast_hot']
CONFIGURATIONS = [('flaro', ['signoff/flaro.limits.toml', 'signoff/flaro.toml']), ('core', ['signoff/core.toml'])]
BEGIN = '<!-- results: written by tools/results.py from build/signoff/flaro and build/signoff/core -->'
END = '<!-- end of results -->'


def rows(paths):
    specs = []
    for path in paths:
        with open(path, 'rb') as f:
            specs += tomllib.load(f).get('spec', [])
    return specs


def limit(spec):
    parts = []
    if 'min' in spec:
        parts.append(f'≥ {spec["min"]:g}')
    if 'max' in spec:
        parts.append(f'≤ {spec["max"]:g}')
    return ' and '.join(parts)


def table_lines(name, paths):
    run = f'build/signoff/{name}'
    values = {}
    netlists = {}
    with open(f'{run}/spec/values.csv') as f:
        for record in csv.DictReader(f):
            corner = record['where'].split(',')[0]
            values.setdefault((record['row'], corner), []).append(float(record['value']))
            netlists.setdefault(record['row'], set()).add(record['netlist'])
    with open(f'{run}/report.json') as f:
        report = json.load(f)
    status = {item['name']: item for item in report['checks']['spec']['items']}

    lines = []
    for spec in rows(paths):
        row = spec['name']
        cells = []
        for corner in CORNERS:
            found = values.get((row, corner))
            cells.append(' / '.join(f'{v:.4g}' for v in found) if found else '')
        item = status.get(row, {})
        state = item.get('status', 'not run')
        if spec.get('stretch'):
            found = [v for corner in CORNERS for v in values.get((row, corner), [])]
            inside = all(spec.get('min', -1e300) <= v <= spec.get('max', 1e300) for v in found)
            state = ('pass' if inside else 'fail') + ' (stretch)' if found else 'not run (stretch)'
        elif 'pending' in item:
            state += ' (pending)'
        netlist = ', '.join(sorted(netlists.get(row, []))) or 'none'
        lines.append(f'| {name} | {row} | {limit(spec)} | {spec.get("unit", "")} | ' + ' | '.join(cells)
                     + f' | {netlist} | {state} |')
    return lines


def table():
    lines = ['| Configuration | Row | Limit | Unit | tt | slow_cold | fast_hot | Signoff netlist | Status |',
             '|---|---|---|---|---|---|---|---|---|']
    for name, paths in CONFIGURATIONS:
        lines += table_lines(name, paths)
    return '\n'.join(lines)


def main():
    with open('README.md') as f:
        text = f.read()
    pattern = re.compile(r'<!-- results: .*?' + re.escape(END), re.S)
    if not pattern.search(text):
        print('results: README.md has no results markers', file=sys.stderr)
        return 1
    text = pattern.sub(lambda _: f'{BEGIN}\n{table()}\n{END}', text)
    with open('README.md', 'w') as f:
        f.write(text)
    return 0


if __name__ == '__main__':
    sys.exit(main())
