import os
import sys

import measure
from measure import MeasureError
from model import deck, simulate

TARGET_KHZ = 32.768
CODES_FILE = os.path.join(os.path.dirname(os.path.abspath(__file__)), 'trim_codes.txt')
HEADING = '# written by make search (python3 benches/search.py collect) from the runs it names; do not edit'
COLUMNS = ['corner', 'ctrim', 'trim', 'freq_khz', 'error_pct', 'runs', 'run']


def run_length(coarse):
    """Long enough for four rising edges after start-up at the slowest passives and transistors."""
    period = 31e-6 * 1.35 * (1 + 0.05 * (8 - coarse))
    return 40e-6 + 5 * period


class Circuit:
    """Whole-circuit runs at pairs of codes, each simulated once."""

    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = folder, header, netlist
        self.frequencies = {}

    def frequency(self, coarse, code):
        if (coarse, code) not in self.frequencies:
            name = f'search_{coarse:04b}_{code:04b}'
            text = deck('search.sp', self.header, self.netlist,
                        {'code': str(code), 'coarse': str(coarse), 'stop': f'{run_length(coarse):.4g}'})
            simulate(self.folder, name, text)
            os.replace(os.path.join(self.folder, 'search.txt'), os.path.join(self.folder, f'{name}.txt'))
            self.frequencies[(coarse, code)] = measure.frequency(os.path.join(self.folder, f'{name}.txt'))
        return self.frequencies[(coarse, code)]


def approximate(frequency, target):
    """Largest code whose frequency is not above the target, by successive approximation, then the
    nearer of it and the next code."""
    code = 0
    for bit in (8, 4, 2, 1):
        if frequency(code | bit) <= target:
            code |= bit
    if code < 15 and abs(frequency(code + 1) - target) < abs(frequency(code) - target):
        code += 1
    return code


def search(circuit, target=TARGET_KHZ):
    coarse = approximate(lambda k: circuit.frequency(k, 8), target)
    code = approximate(lambda k: circuit.frequency(coarse, k), target)
    return coarse, code, circuit.frequency(coarse, code)


def with_codes(text, coarse, code):
    """A deck at the given codes: the parameters go in after every include, where they win."""
    if '.control' not in text:
        raise MeasureError('the deck has no control section')
    return text.replace('.control', f'.param code={code} coarse={coarse}\n\n.control', 1)


def read_table(path=CODES_FILE):
    """The recorded rows in file order, each as a dict by column."""
    if not os.path.isfile(path):
        raise MeasureError(f'{path}: no recorded codes (make search)')
    with open(path) as f:
        lines = [line.split() for line in f if line.strip() and not line.startswith('#')]
    if not lines or lines[0] != COLUMNS:
        raise MeasureError(f'{path}: the first line is not {" ".join(COLUMNS)}')
    records = []
    for words in lines[1:]:
        if len(words) != len(COLUMNS):
            raise MeasureError(f'{path}: unreadable line {" ".join(words)!r}')
        if not all(len(bits) == 4 and set(bits) <= set('01') for bits in words[1:3]):
            raise MeasureError(f'{path}: unreadable codes in {" ".join(words)!r}')
        if words[0] in (record['corner'] for record in records):
            raise MeasureError(f'{path}: a second line for {words[0]}')
        records.append(dict(zip(COLUMNS, words)))
    return records


def read_codes(path=CODES_FILE):
    return {record['corner']: (int(record['ctrim'], 2), int(record['trim'], 2)) for record in read_table(path)}


def collect(folder):
    """The codes found at each corner of a search run, as the table that the trim check reads."""
    runs = os.path.join(folder, 'spec', 'search')
    if not os.path.isdir(runs):
        raise MeasureError(f'{runs}: no search runs')
    lines = [HEADING, ' '.join(COLUMNS)]
    for corner in sorted(os.listdir(runs)):
        path = os.path.join(runs, corner, 'search_result.txt')
        if not os.path.isfile(path):
            raise MeasureError(f'{path}: the search at {corner} has no result')
        with open(path) as f:
            words = f.read().split()
        if len(words) != 5:
            raise MeasureError(f'{path}: expected ctrim, trim, frequency, error and runs')
        lines.append(' '.join([corner] + words + [f'{runs}/{corner}']))
    if len(lines) == 2:
        raise MeasureError(f'{runs}: no corners')
    return '\n'.join(lines) + '\n'


def main(argv):
    if len(argv) == 3 and argv[1] == 'collect':
        sys.stdout.write(collect(argv[2]))
        return
    if len(argv) != 2 or argv[1] not in ('search', 'drift', 'check'):
        raise MeasureError('usage: search.py search|drift|check, or collect FOLDER')
    folder = os.environ['SIGNOFF_DIR']
    circuit = Circuit(folder, os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST'])

    if argv[1] == 'check':
        corner = os.environ['SIGNOFF_CORNER']
        codes = read_codes()
        if corner not in codes:
            raise MeasureError(f'no recorded codes for {corner}')
        coarse, code = codes[corner]
        found = circuit.frequency(coarse, code)
    else:
        coarse, code, found = search(circuit)
    error = 100 * (found / TARGET_KHZ - 1)
    if argv[1] != 'check':
        with open(os.path.join(folder, 'search_result.txt'), 'w') as f:
            f.write(f'{coarse:04b} {code:04b} {found:.5f} {error:+.4f} {len(circuit.frequencies)}\n')

    figures = [('ctrim', coarse), ('trim', code), ('freq_khz', found), ('error_pct', error),
               ('runs', len(circuit.frequencies))]
    if argv[1] == 'drift':
        simulate(folder, 'drift', with_codes(deck('drift.sp', circuit.header, circuit.netlist), coarse, code))
        figures += measure.drift(folder)
    for name, value in figures:
        print(f'{name} = {value:.6g}')


if __name__ == '__main__':
    measure.command('search', main, sys.argv)
