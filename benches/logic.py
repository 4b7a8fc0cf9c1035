import argparse
import os
import re
import subprocess
import sys

import measure
from measure import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ('tt', 'slow_cold', 'fast_hot')
CHECK = os.path.join('build', 'logic', 'flaro_logic_check')
RESET = os.path.join('build', 'logic', 'flaro_logic_reset.vvp')
FIGURE = re.compile(r'^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$')


def figures(text, names):
    """The figures NAME = NUMBER that a run printed, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f'{name} printed twice')
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasureError(f'{name} = {value} is not a number') from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f'no {", ".join(missing)} in the output')
    return found


def counted(value, name):
    """A count must be a whole number, zero or more."""
    if value < 0 or value != int(value):
        raise MeasureError(f'{name} = {value} is not a count')
    return int(value)


def run(command):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout)
        raise MeasureError(f'{" ".join(command)} exited with {result.returncode}')
    return result.stdout


def parameter_files(given):
    files = given or [os.path.join('tests', 'cases', f'model_{corner}.txt') for corner in CORNERS]
    for path in files:
        if not os.path.isfile(os.path.join(ROOT, path)):
            raise MeasureError(f'{path}: no parameter file')
    return files


def main(argv):
    parser = argparse.ArgumentParser(prog='logic.py')
    parser.add_argument('--params', nargs='+', help='parameter files of the model, one a corner')
    arguments = parser.parse_args(argv[1:])
    files = parameter_files(arguments.params)

    # build
    result = subprocess.run(['make', '--no-print-directory', 'logic_build'], cwd=ROOT, stdout=sys.stderr)
    if result.returncode != 0:
        raise MeasureError(f'make logic_build exited with {result.returncode}')
    for binary in (CHECK, RESET):
        if not os.path.isfile(os.path.join(ROOT, binary)):
            raise MeasureError(f'{binary} was not built')

    # the model's corners
    failures = 0
    error_max = 0.0
    time_max = 0.0
    for path in files:
        output = run([os.path.join('.', CHECK), f'+params={path}'])
        found = figures(output, ('failures', 'search_error_max_pct', 'search_time_max_ms'))
        failures += counted(found['failures'], 'failures')
        error_max = max(error_max, found['search_error_max_pct'])
        time_max = max(time_max, found['search_time_max_ms'])
        for line in output.splitlines():
            if line.startswith('flaro_logic_check: FAIL'):
                print(f'{path}: {line}', file=sys.stderr)
        print(f'# {path}: failures {counted(found["failures"], "failures")}, '
              f'search error {found["search_error_max_pct"]:.4f} %')

    # reset
    output = run(['vvp', '-n', RESET])
    unknown = counted(figures(output, ('unknown_outputs',))['unknown_outputs'], 'unknown_outputs')
    for line in output.splitlines():
        if line.startswith('flaro_logic_reset:'):
            print(line, file=sys.stderr)

    print(f'failures = {failures}')
    print(f'unknown_outputs = {unknown}')
    print(f'search_error_max_pct = {error_max:.4f}')
    print(f'search_time_max_ms = {time_max:.3f}')


if __name__ == '__main__':
    measure.command('logic', main, sys.argv)
