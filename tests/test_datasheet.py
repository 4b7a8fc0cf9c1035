import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, 'cases')
sys.path.insert(0, os.path.join(HERE, '..', 'tools'))
import datasheet  # noqa: E402


def write_values(path, records):
    with open(path, 'w') as f:
        f.write('row,where,value,unit,netlist\n')
        for row, where, value in records:
            f.write(f'{row},{where},{value},kHz,schematic\n')
    return str(path)


def temperature_records(slope_per_kelvin):
    records = []
    for corner, slope in zip(datasheet.CORNERS, slope_per_kelvin):
        for temp in datasheet.SWEEPS['temperature'].points:
            records.append(('frequency', f'{corner} temp={temp:.1f}', 32 * (1 + slope * (temp - 27))))
    return records


def test_where_is_parsed():
    assert datasheet.parse_where('slow_cold vdd=1.62') == ('slow_cold', {'vdd': 1.62})
    assert datasheet.parse_where('tt') == ('tt', {})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.parse_where('tt temp=cold')


def test_trim_sweep_against_the_default_code():
    values = datasheet.read_values(os.path.join(CASES, 'values_trim_sweep.csv'))
    header, rows = datasheet.sweep_table(values, datasheet.SWEEPS['trim_sweep'])
    assert header == ['corner', 'code', 'freq_khz', 'change_pct']
    assert [row[1] for row in rows] == list(range(16))
    assert rows[0][2] == pytest.approx(29.184)
    assert rows[0][3] == pytest.approx(-8.8, abs=1e-6)
    assert rows[15][3] == pytest.approx(7.7, abs=1e-6)
    assert rows[8][3] == 0


def test_temperature_change_has_the_sign_of_the_drift_at_each_corner(tmp_path):
    path = write_values(tmp_path / 'values.csv', temperature_records((1e-4, -2e-4, 0)))
    _, rows = datasheet.sweep_table(datasheet.read_values(path), datasheet.SWEEPS['temperature'])
    change = {(corner, temp): pct for corner, temp, _, pct in rows}
    assert change['tt', -40] == pytest.approx(-0.67, abs=1e-6)
    assert change['slow_cold', 85] == pytest.approx(-1.16, abs=1e-6)
    assert change['fast_hot', 85] == pytest.approx(0, abs=1e-9)


def test_bias_points_are_matched_in_amperes(tmp_path):
    records = [('frequency', f'{corner} ibias={current * 1e-9:g}', 32 + current / 100)
               for corner in datasheet.CORNERS for current in (80, 100, 120)]
    path = write_values(tmp_path / 'values.csv', records)
    _, rows = datasheet.sweep_table(datasheet.read_values(path), datasheet.SWEEPS['bias_sweep'])
    assert [row[1] for row in rows[:3]] == [80, 100, 120]
    assert rows[0][3] == pytest.approx(100 * (32.8 / 33 - 1))


def test_a_missing_point_fails(tmp_path):
    records = [record for record in temperature_records((0, 0, 0)) if record[1] != 'fast_hot temp=65.0']
    path = write_values(tmp_path / 'values.csv', records)
    with pytest.raises(datasheet.DatasheetError, match='fast_hot temp=65'):
        datasheet.sweep_table(datasheet.read_values(path), datasheet.SWEEPS['temperature'])


def test_a_point_outside_the_sweep_fails(tmp_path):
    records = temperature_records((0, 0, 0)) + [('frequency', 'tt temp=125.0', 30)]
    path = write_values(tmp_path / 'values.csv', records)
    with pytest.raises(datasheet.DatasheetError, match='outside'):
        datasheet.sweep_table(datasheet.read_values(path), datasheet.SWEEPS['temperature'])


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match='no such file'):
        datasheet.read_values(str(tmp_path / 'values.csv'))
    path = write_values(tmp_path / 'values.csv', [('frequency', 'tt temp=27.0', 'nan')])
    with pytest.raises(datasheet.DatasheetError, match='not finite'):
        datasheet.read_values(path)
    (tmp_path / 'other.csv').write_text('freq,temp\n32,27\n')
    with pytest.raises(datasheet.DatasheetError, match='not a values.csv'):
        datasheet.read_values(str(tmp_path / 'other.csv'))


def test_passives_table():
    records = []
    for corner, frequency, low, high in (('tt_passive_low', 36, -9, 8.5), ('tt', 32, -8.8, 8.4),
                                         ('tt_passive_high', 29, -8.6, 8.2)):
        records += [('frequency', corner, frequency), ('trim_low', corner, low), ('trim_high', corner, high)]
    values = [(row, where, {}, value) for row, where, value in records]
    header, rows = datasheet.passives_table(values)
    assert header == ['corner', 'freq_khz', 'trim_low_pct', 'trim_high_pct']
    assert rows == [['tt_passive_low', 36, -9, 8.5], ['tt', 32, -8.8, 8.4], ['tt_passive_high', 29, -8.6, 8.2]]
    with pytest.raises(datasheet.DatasheetError, match='trim_high at tt_passive_high'):
        datasheet.passives_table(values[:-1])


def test_table_round_trip_and_garbled_tables(tmp_path):
    path = str(tmp_path / 'supply_sweep.csv')
    datasheet.write_table(path, 'supply_sweep', ['corner', 'vdd_v', 'freq_khz', 'change_pct'],
                          [['tt', 1.62, 32.1, -0.1], ['tt', 1.98, 32.2, 0.2]])
    rows = datasheet.read_table(path, 'supply_sweep')
    assert rows[1] == {'corner': 'tt', 'vdd_v': 1.98, 'freq_khz': 32.2, 'change_pct': 0.2}
    with pytest.raises(datasheet.DatasheetError, match='first line'):
        datasheet.read_table(path, 'temperature')
    with open(path, 'a') as f:
        f.write('tt,1.8,32.15\n')
    with pytest.raises(datasheet.DatasheetError, match='fields'):
        datasheet.read_table(path, 'supply_sweep')
    with pytest.raises(datasheet.DatasheetError, match='no such file'):
        datasheet.read_table(str(tmp_path / 'bias_sweep.csv'), 'bias_sweep')


def test_model_codes_known_answer():
    periods = datasheet.read_model_codes(os.path.join(CASES, 'model_codes.txt'))
    assert len(periods) == 16
    assert 1e-3 / periods[8] == pytest.approx(32.768, rel=1e-8)
    assert 1e-3 / periods[15] == pytest.approx(32.768 * 1.07, rel=1e-8)
    assert periods[0] > periods[15]


def test_model_codes_missing_garbled_or_short_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match='no such file'):
        datasheet.read_model_codes(str(tmp_path / 'model_codes.txt'))
    with pytest.raises(datasheet.DatasheetError, match='unreadable line .code 5 '):
        datasheet.read_model_codes(os.path.join(CASES, 'garbled_model_codes.txt'))
    with open(os.path.join(CASES, 'model_codes.txt')) as f:
        lines = f.readlines()
    (tmp_path / 'short.txt').write_text(''.join(lines[:15] + lines[-1:]))
    with pytest.raises(datasheet.DatasheetError, match='15 codes'):
        datasheet.read_model_codes(str(tmp_path / 'short.txt'))
    (tmp_path / 'repeated.txt').write_text(''.join(lines[:-1] + lines[3:4] + lines[-1:]))
    with pytest.raises(datasheet.DatasheetError, match='bad line'):
        datasheet.read_model_codes(str(tmp_path / 'repeated.txt'))


def test_steps_are_unsigned_and_in_order():
    assert datasheet.steps_pct([30, 30.3, 30.0]) == pytest.approx([1.0, 100 * (1 - 30 / 30.3)])


def test_startup_keeps_the_first_100_us(tmp_path):
    path = tmp_path / 'osc.txt'
    with open(path, 'w') as f:
        for k in range(201):
            t = k * 1e-6
            f.write(f'{t:e} {1.8 * (k % 2):e} {t:e} {min(1.8, 0.18 * k):e} {t:e} -1e-6\n')
    time, clock, supply = datasheet.read_startup(str(path))
    assert len(time) == 101
    assert time[-1] == pytest.approx(100e-6)
    assert supply[5] == pytest.approx(0.9)
    assert clock[:3] == [0, 1.8, 0]


def test_startup_short_or_missing_fails(tmp_path):
    path = tmp_path / 'osc.txt'
    with open(path, 'w') as f:
        for k in range(50):
            f.write(f'{k * 1e-6:e} 0 {k * 1e-6:e} 1.8 {k * 1e-6:e} 0\n')
    with pytest.raises(datasheet.DatasheetError, match='before 100 us'):
        datasheet.read_startup(str(path))
    with pytest.raises(datasheet.DatasheetError, match='no such waveform'):
        datasheet.read_startup(str(tmp_path / 'none.txt'))
