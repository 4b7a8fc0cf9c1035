import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'benches'))
import search  # noqa: E402
from measure import MeasureError  # noqa: E402


def table(start, step):
    return lambda code: start * (1 + step) ** code


@pytest.mark.parametrize('target, expected', [(32.0, 8), (31.6, 7), (30.0, 4), (40.0, 15), (20.0, 0)])
def test_approximate_finds_the_nearest_code(target, expected):
    frequency = table(28.0, 0.0167)
    assert min(range(16), key=lambda k: abs(frequency(k) - target)) == expected
    assert search.approximate(frequency, target) == expected


@pytest.mark.parametrize('low, high, expected', [(31.0, 32.9, 6), (31.9, 32.5, 5), (31.5, 32.1, 6)])
def test_approximate_keeps_the_nearer_of_two_neighbours(low, high, expected):
    values = {k: 30.0 + 0.1 * k for k in range(16)}
    values[5], values[6] = low, high
    values.update({k: 34.0 + 0.1 * k for k in range(7, 16)})
    assert search.approximate(values.get, 32.0) == expected


def test_approximate_tries_bits_from_the_top():
    tried = []

    def frequency(code):
        tried.append(code)
        return 30.0 + code * 0.3

    search.approximate(frequency, 32.0)
    assert tried[:4] == [8, 4, 6, 7]


class Fake:
    def __init__(self, coarse_step=0.05, fine_step=0.011, base=24.0):
        self.frequencies = {}
        self.base, self.coarse_step, self.fine_step = base, coarse_step, fine_step

    def frequency(self, coarse, code):
        value = self.base / (1 + self.coarse_step * (8 - coarse)) * (1 + self.fine_step) ** (code - 8)
        self.frequencies[(coarse, code)] = value
        return value


@pytest.mark.parametrize('base', [24.0, 32.0, 43.0])
def test_search_trims_within_half_a_fine_step(base):
    circuit = Fake(base=base)
    coarse, code, found = search.search(circuit)
    assert abs(found / search.TARGET_KHZ - 1) < 0.0056
    assert 0 <= coarse < 16 and 0 <= code < 16
    assert len(circuit.frequencies) <= 12


def test_with_codes_puts_the_parameters_after_the_includes():
    text = 'title\n.include host.inc\n.param code=8\n.control\ntran 1n 1u\n.endc\n.end\n'
    result = search.with_codes(text, 3, 12)
    assert result.index('.param code=12 coarse=3') > result.index('.param code=8')
    assert result.index('.param code=12 coarse=3') < result.index('.control')


def test_with_codes_refuses_a_deck_without_control():
    with pytest.raises(MeasureError):
        search.with_codes('title\n.end\n', 8, 8)


def write_codes(path, lines):
    path.write_text('\n'.join([search.HEADING, ' '.join(search.COLUMNS)] + lines) + '\n')


def test_read_codes_reads_each_corner(tmp_path):
    write_codes(tmp_path / 'codes.txt', ['tt 1000 0111 32.70 -0.2 9 build/search',
                                         'tt_passive_high 0011 1010 32.80 +0.1 10 build/search'])
    codes = search.read_codes(str(tmp_path / 'codes.txt'))
    assert codes == {'tt': (8, 7), 'tt_passive_high': (3, 10)}


def test_read_table_keeps_the_order_and_every_column(tmp_path):
    write_codes(tmp_path / 'codes.txt', ['tt_passive_low 0001 1000 32.89 +0.36 8 build/search',
                                         'tt 1000 1001 32.94 +0.53 7 build/search'])
    records = search.read_table(str(tmp_path / 'codes.txt'))
    assert [record['corner'] for record in records] == ['tt_passive_low', 'tt']
    assert records[1] == {'corner': 'tt', 'ctrim': '1000', 'trim': '1001', 'freq_khz': '32.94', 'error_pct': '+0.53',
                          'runs': '7', 'run': 'build/search'}


@pytest.mark.parametrize('lines', [['tt 1000 0111 32.70 -0.2 9'], ['tt 10x0 0111 32.70 -0.2 9 run'],
                                   ['tt 100 0111 32.70 -0.2 9 run'],
                                   ['tt 1000 0111 32.70 -0.2 9 run', 'tt 1000 0110 32.70 -0.2 9 run']])
def test_read_codes_refuses_a_garbled_table(tmp_path, lines):
    write_codes(tmp_path / 'codes.txt', lines)
    with pytest.raises(MeasureError):
        search.read_codes(str(tmp_path / 'codes.txt'))


def test_read_codes_fails_without_the_file(tmp_path):
    with pytest.raises(MeasureError):
        search.read_codes(str(tmp_path / 'missing.txt'))


def test_collect_writes_the_table_that_read_codes_reads(tmp_path):
    for corner, result in (('tt', '1000 0111 32.70 -0.21 9'), ('tt_passive_low', '1110 0100 32.85 +0.26 10')):
        folder = tmp_path / 'spec' / 'search' / corner
        folder.mkdir(parents=True)
        (folder / 'search_result.txt').write_text(result + '\n')
    (tmp_path / 'codes.txt').write_text(search.collect(str(tmp_path)))
    assert search.read_codes(str(tmp_path / 'codes.txt')) == {'tt': (8, 7), 'tt_passive_low': (14, 4)}


def test_collect_fails_on_a_corner_without_result(tmp_path):
    (tmp_path / 'spec' / 'search' / 'tt').mkdir(parents=True)
    with pytest.raises(MeasureError):
        search.collect(str(tmp_path))


def test_run_length_covers_four_periods_of_the_slowest_code():
    assert search.run_length(0) > 5 * 31e-6 * 1.3 * 1.4
    assert search.run_length(15) < search.run_length(8) < search.run_length(0)
