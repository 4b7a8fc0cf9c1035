import os
import sys

import measure
from measure import MeasureError
from model import deck, simulate


def main():
    folder = os.environ['SIGNOFF_DIR']
    header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
    simulate(folder, 'coarse_core', deck('coarse_core.sp', header, netlist))
    simulate(folder, 'coarse', deck('coarse.sp', header, netlist))
    for name, value in measure.coarse(folder):
        print(f'{name} = {value:.6g}')


if __name__ == '__main__':
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        print(f'coarse: {error}', file=sys.stderr)
        sys.exit(1)
