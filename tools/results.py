"""Writes the results table of README.md and the electrical characteristics of doc/datasheet.rst from the
last `signoff run` of each configuration in signoff/."""
import csv
import json
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), '..', 'benches'))
import search  # noqa: E402
from measure import MeasureError  # noqa: E402

CORNERS = ['tt', 'slow_cold', 'fast_hot']
CONFIGURATIONS = [('flaro', ['signoff/flaro.limits.toml', 'signoff/flaro.toml']), ('core', ['signoff/core.toml'])]
TRIM_CORNERS = ['tt', 'tt_passive_low', 'tt_passive_high']
BEGIN = '<!-- results: written by tools/results.py from build/signoff/flaro and build/signoff/core -->'
TRIMMED_BEGIN = '<!-- trimmed: written by tools/results.py from build/signoff/trim and benches/trim_codes.txt -->'
TRIMMED_END = '<!-- end of trimmed -->'
SEARCH_BEGIN = '.. search: written by tools/results.py from build/signoff/trim and benches/trim_codes.txt'
SEARCH_END = '.. end of search'
END = '<!-- end of results -->'
SHEET_BEGIN = '.. characteristics: written by tools/results.py from build/signoff/flaro and build/signoff/core'
SHEET_END = '.. end of characteristics'

# datasheet rows: specification row, parameter, source of the figure
SHEET = [
    ('frequency', 'Frequency, untrimmed, code 1000', 'extracted core'),
    ('function', 'Duty cycle of clk', 'extracted core'),
    ('drift', 'Frequency change from 27 C to -40 C and to 85 C', 'extracted core'),
    ('supply', 'Frequency change from 1.62 to 1.98 V', 'extracted core'),
    ('mismatch', 'Frequency spread, sigma/mean of ten samples', 'extracted core'),
    ('power', 'Supply power, bias branch included', 'extracted core'),
    ('startup', 'End of the first full period after a 10 us supply ramp', 'extracted core'),
    ('trim_low', 'Trim range, code 0000 against 1000', 'extracted core'),
    ('trim_high', 'Trim range, code 1111 against 1000', 'extracted core'),
    ('trim_step', 'Largest trim step over all 16 codes', 'model'),
    ('coarse_low', 'Coarse trim range, code 0000 against 1000', 'extracted core'),
    ('coarse_high', 'Coarse trim range, code 1111 against 1000', 'extracted core'),
    ('coarse_step', 'Largest coarse step over all 16 codes, from the decay time constants', 'extracted core'),
    ('model', 'Model period against the whole circuit, code 1000', 'model against extracted core'),
    ('jitter', 'Period jitter, rms', 'estimate from .noise, extracted core'),
    ('clock_ramp', 'Shortest clk high or low time on a 1 ms supply ramp, in % of the period', 'extracted core'),
    ('stability', 'Leakage amplifier phase margin', 'extracted cell'),
    ('asymmetry', 'Decay time difference of the two arms', 'extracted core'),
]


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


def figures(name):
    run = f'build/signoff/{name}'
    values = {}
    netlists = {}
    with open(f'{run}/spec/values.csv') as f:
        for record in csv.DictReader(f):
            # a row with conditions reads 'tt code=0'
            corner = record['where'].replace(',', ' ').split()[0]
            values.setdefault((record['row'], corner), []).append(float(record['value']))
            netlists.setdefault(record['row'], set()).add(record['netlist'])
    return values, netlists


def table_lines(name, paths, corners=CORNERS):
    run = f'build/signoff/{name}'
    values, netlists = figures(name)
    with open(f'{run}/report.json') as f:
        report = json.load(f)
    status = {item['name']: item for item in report['checks']['spec']['items']}

    lines = []
    for spec in rows(paths):
        row = spec['name']
        cells = []
        for corner in corners:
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


def trimmed_table():
    lines = ['| Configuration | Row | Limit | Unit | ' + ' | '.join(TRIM_CORNERS) + ' | Signoff netlist | Status |',
             '|---|---|---|---|---|---|---|---|---|']
    lines += table_lines('trim', ['signoff/trim.toml'], TRIM_CORNERS)
    return '\n'.join(lines)


def recorded_codes():
    try:
        return search.read_table()
    except MeasureError as error:
        raise SystemExit(f'results: {error}')


def search_table():
    values, _ = figures('trim')
    lines = ['.. list-table::', '   :header-rows: 1', '',
             '   * - Corner', '     - ctrim', '     - trim', '     - f at the search (kHz)', '     - Error at the search (%)',
             '     - Runs', '     - Error in the check run (%)']
    for record in recorded_codes():
        check = values.get(('trimmed_error', record['corner']))
        if not check:
            raise SystemExit(f'results: no check run for {record["corner"]}')
        cells = [record['corner'], record['ctrim'], record['trim'], f'{float(record["freq_khz"]):.3f}',
                 f'{float(record["error_pct"]):+.3f}', record['runs'], f'{check[0]:+.3f}']
        lines += ['   * - ' + cells[0]] + ['     - ' + cell for cell in cells[1:]]
    return '\n'.join(lines)


def sheet():
    specs = {spec['name']: spec for _, paths in CONFIGURATIONS for spec in rows(paths)}
    values = {}
    for name, _ in CONFIGURATIONS:
        values.update(figures(name)[0])
    lines = ['.. list-table::', '   :header-rows: 1', '',
             '   * - Parameter', '     - Min', '     - Typ', '     - Max', '     - Unit', '     - Limit', '     - Source']
    for row, parameter, source in SHEET:
        spec = specs[row]
        found = {corner: values.get((row, corner), []) for corner in CORNERS}
        every = [v for corner in CORNERS for v in found[corner]]
        if not every:
            raise SystemExit(f'results: no figure for {row} in the run')
        typical = ' / '.join(f'{v:.4g}' for v in found['tt']) or '-'
        low, high = (f'{min(every):.4g}', f'{max(every):.4g}') if len(every) > len(found['tt']) else ('-', '-')
        unit = spec.get('unit', '')
        if row == 'mismatch':
            typical, unit = f'{100 * found["tt"][0]:.3g}', '%'
        bound = limit(spec) if row != 'mismatch' else '≤ 0.167'
        for cell in (parameter, low, typical, high, unit, bound + (' (stretch)' if spec.get('stretch') else ''), source):
            lines.append(('   * - ' if cell is parameter else '     - ') + cell)
    return '\n'.join(lines)


TRIM_BEGIN = '.. trim: written by tools/results.py from the model bench of build/signoff/flaro'
TRIM_END = '.. end of trim'


def model_codes(corner):
    folder = f'build/signoff/flaro/spec/model/{corner}'
    periods = {}
    with open(f'{folder}/model_codes.txt') as f:
        for line in f:
            words = line.split()
            if words and words[0] == 'code':
                periods[int(words[1])] = float(words[3])
    ratios = {}
    with open(f'{folder}/model_parameters.txt') as f:
        for line in f:
            words = line.split()
            if words and words[0] in ('ratio_a', 'ratio_b'):
                ratios[words[0]] = [float(w) for w in words[1:]]
    if sorted(periods) != list(range(16)) or len(ratios) != 2:
        raise SystemExit(f'results: {folder} lacks the model output or its parameters')
    return periods, ratios


def trim_table():
    runs = {corner: model_codes(corner) for corner in CORNERS}
    lines = ['.. list-table::', '   :header-rows: 1', '',
             '   * - Code', '     - a, arm a (tt)', '     - a, arm b (tt)']
    lines += [f'     - f (kHz), {corner}' for corner in CORNERS] + [f'     - Step (%), {corner}' for corner in CORNERS]
    for code in range(16):
        periods = {corner: runs[corner][0] for corner in CORNERS}
        cells = [f'{code:04b}', f'{runs["tt"][1]["ratio_a"][code]:.4f}', f'{runs["tt"][1]["ratio_b"][code]:.4f}']
        cells += [f'{1e-3 / periods[corner][code]:.3f}' for corner in CORNERS]
        cells += [f'{100 * (periods[corner][code - 1] / periods[corner][code] - 1):.3f}' if code else '-'
                  for corner in CORNERS]
        lines += ['   * - ' + cells[0]] + ['     - ' + cell for cell in cells[1:]]
    return '\n'.join(lines)


def replace(path, pattern, text):
    with open(path) as f:
        old = f.read()
    if not pattern.search(old):
        raise SystemExit(f'results: {path} has no markers')
    with open(path, 'w') as f:
        f.write(pattern.sub(lambda _: text, old))


def main():
    replace('README.md', re.compile(r'<!-- results: .*?' + re.escape(END), re.S), f'{BEGIN}\n{table()}\n{END}')
    replace('README.md', re.compile(r'<!-- trimmed: .*?' + re.escape(TRIMMED_END), re.S),
            f'{TRIMMED_BEGIN}\n{trimmed_table()}\n{TRIMMED_END}')
    replace('doc/datasheet.rst', re.compile(r'\.\. search: .*?' + re.escape(SEARCH_END), re.S),
            f'{SEARCH_BEGIN}\n\n{search_table()}\n\n{SEARCH_END}')
    replace('doc/datasheet.rst', re.compile(r'\.\. characteristics: .*?' + re.escape(SHEET_END), re.S),
            f'{SHEET_BEGIN}\n\n{sheet()}\n\n{SHEET_END}')
    replace('doc/datasheet.rst', re.compile(r'\.\. trim: .*?' + re.escape(TRIM_END), re.S),
            f'{TRIM_BEGIN}\n\n{trim_table()}\n\n{TRIM_END}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
