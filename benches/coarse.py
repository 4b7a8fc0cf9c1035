import os

import measure
from model import deck, simulate


def main():
    folder = os.environ['SIGNOFF_DIR']
    header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
    simulate(folder, 'coarse_core', deck('coarse_core.sp', header, netlist))
    simulate(folder, 'coarse', deck('coarse.sp', header, netlist))
    for name, value in measure.coarse(folder):
        print(f'{name} = {value:.6g}')


if __name__ == '__main__':
    measure.command('coarse', main)
