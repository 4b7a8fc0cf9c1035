import math
import os
import re
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, '..')
CASES = os.path.join(HERE, 'cases')
MODEL = os.path.join(ROOT, 'build', 'model', 'flaro_model')
CHECK = os.path.join(ROOT, 'build', 'model', 'flaro_check')
LINE = re.compile(r'code (\d+) period_s (\S+) high_s (\S+) low_s (\S+)$')
TABLES = ('loop_a', 'loop_b', 'ratio_a', 'ratio_b', 'tx')

GARBLED = {
    'model_missing_key.txt': 'key leak_b missing',
    'model_bad_number.txt': "value '12.5us' of tau_b is not a number",
    'model_wrong_count.txt': 'key ratio_a takes 16 value(s), found 15',
    'model_repeated_key.txt': 'key offset repeated',
    'model_unknown_key.txt': 'unknown key delay',
    'model_ratio_above_one.txt': 'ratio_b at code 3 is 1.0286, not between 0 and 1',
    'model_negative_tx.txt': 'tx at code 15 is -8.49e-07, negative',
    'model_zero_tau.txt': 'tau_a 0 is not positive',
    'model_never_crosses.txt': 'code 0 never crosses',
}


def case(name):
    return os.path.join(CASES, name)


def run(binary, params):
    assert os.access(binary, os.X_OK), f'{binary} is not built; make model builds it'
    arguments = [binary] if params is None else [binary, f'+params={params}']
    return subprocess.run(arguments, capture_output=True, text=True)


def read_params(path):
    params = {}
    with open(path) as f:
        for line in f:
            words = line.split()
            if not words or words[0].startswith('#'):
                continue
            values = [float(w) for w in words[1:]]
            params[words[0]] = values if words[0] in TABLES else values[0]
    return params


def write_params(path, params):
    with open(path, 'w') as f:
        for key, value in params.items():
            values = value if key in TABLES else [value]
            f.write(key + ' ' + ' '.join(repr(v) for v in values) + '\n')


def model_output(params):
    result = run(MODEL, params)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == 'model done'
    rows = [LINE.match(line) for line in lines[:-1]]
    assert all(rows) and len(rows) == 16, result.stdout
    for row in rows:
        for number in row.groups()[1:]:
            assert len(re.sub(r'[^0-9]', '', number.split('e')[0]).lstrip('0')) >= 9, number
    assert [int(row.group(1)) for row in rows] == list(range(16))
    return [tuple(float(row.group(i)) for i in (2, 3, 4)) for row in rows]


def half(vdd, tau, leak, start, loop, tx, threshold):
    return start + tau * math.log((vdd - leak) / (threshold - leak)) + loop + tx


def closed_form(p, code, tau_swapped=False, offset_sign=1):
    tau_a, tau_b = (p['tau_b'], p['tau_a']) if tau_swapped else (p['tau_a'], p['tau_b'])
    offset = offset_sign * p['offset']
    high = half(p['vdd'], tau_a, p['leak_a'], p['start_a'], p['loop_a'][code], p['tx'][code],
                p['ratio_b'][code] * p['vdd'] + offset)
    low = half(p['vdd'], tau_b, p['leak_b'], p['start_b'], p['loop_b'][code], p['tx'][code],
               p['ratio_a'][code] * p['vdd'] - offset)
    return high + low, high, low


@pytest.mark.parametrize('name', ['model_nominal.txt', 'model_offset.txt'])
def test_check_bench_passes(name):
    result = run(CHECK, case(name))
    assert result.returncode == 0, result.stdout + result.stderr
    assert 'checks passed' in result.stdout


@pytest.mark.parametrize('name', ['model_nominal.txt', 'model_offset.txt'])
def test_periods_match_closed_form(name):
    p = read_params(case(name))
    for code, measured in enumerate(model_output(case(name))):
        for got, expected in zip(measured, closed_form(p, code)):
            assert got == pytest.approx(expected, rel=1e-6, abs=0)


def test_closed_form_tells_swaps_apart():
    p = read_params(case('model_offset.txt'))
    for code in (0, 8, 15):
        period, high, low = closed_form(p, code)
        assert abs(closed_form(p, code, tau_swapped=True)[0] / period - 1) > 1e-5
        assert abs(closed_form(p, code, tau_swapped=True)[1] / high - 1) > 1e-3
        assert abs(closed_form(p, code, offset_sign=-1)[1] / high - 1) > 1e-3
        assert abs(closed_form(p, code, offset_sign=-1)[2] / low - 1) > 1e-3


def test_ratio_swap_moves_halves(tmp_path):
    p = read_params(case('model_nominal.txt'))
    assert all(b > a for a, b in zip(p['ratio_a'], p['ratio_b']))
    swapped = dict(p, ratio_a=p['ratio_b'], ratio_b=p['ratio_a'])
    write_params(tmp_path / 'swapped.txt', swapped)
    before = model_output(case('model_nominal.txt'))
    after = model_output(str(tmp_path / 'swapped.txt'))
    for code, ((_, high, low), (_, high_swapped, low_swapped)) in enumerate(zip(before, after)):
        # arm a now decays to the lower level and arm b to the higher one
        assert high_swapped > high and low_swapped < low
        assert high_swapped == pytest.approx(closed_form(swapped, code)[1], rel=1e-6, abs=0)
        assert low_swapped == pytest.approx(closed_form(swapped, code)[2], rel=1e-6, abs=0)


def test_frequency_follows_code_both_ways(tmp_path):
    p = read_params(case('model_nominal.txt'))
    reversed_tables = dict(p, **{key: p[key][::-1] for key in TABLES})
    write_params(tmp_path / 'reversed.txt', reversed_tables)
    rising = [period for period, _, _ in model_output(case('model_nominal.txt'))]
    falling = [period for period, _, _ in model_output(str(tmp_path / 'reversed.txt'))]
    assert all(later < earlier for earlier, later in zip(rising, rising[1:]))
    assert all(later > earlier for earlier, later in zip(falling, falling[1:]))
    result = run(CHECK, str(tmp_path / 'reversed.txt'))
    assert result.returncode == 0, result.stdout + result.stderr


def test_file_layout_does_not_matter(tmp_path):
    nominal = model_output(case('model_nominal.txt'))
    assert model_output(case('model_layout.txt')) == nominal
    with open(case('model_layout.txt')) as f:
        (tmp_path / 'crlf.txt').write_bytes(f.read().replace('\n', '\r\n').encode())
    assert model_output(str(tmp_path / 'crlf.txt')) == nominal


def test_table_entries_act_at_their_own_codes(tmp_path):
    p = read_params(case('model_nominal.txt'))
    exchanged = dict(p, **{key: list(p[key]) for key in TABLES})
    for key in TABLES:
        exchanged[key][3], exchanged[key][4] = p[key][4], p[key][3]
    write_params(tmp_path / 'exchanged.txt', exchanged)
    before = model_output(case('model_nominal.txt'))
    after = model_output(str(tmp_path / 'exchanged.txt'))
    assert after[3] == pytest.approx(before[4], rel=1e-12) and after[4] == pytest.approx(before[3], rel=1e-12)
    for code in set(range(16)) - {3, 4}:
        assert after[code] == pytest.approx(before[code], rel=1e-12)


def test_one_arm_stalled_reports_forced_half(tmp_path):
    p = read_params(case('model_nominal.txt'))
    write_params(tmp_path / 'stalled.txt', dict(p, leak_a=0.9))
    result = run(MODEL, str(tmp_path / 'stalled.txt'))
    assert result.returncode == 0, result.stdout + result.stderr
    for code, (period, high, low) in enumerate(model_output(str(tmp_path / 'stalled.txt'))):
        assert high == pytest.approx(p['stall'], rel=1e-9, abs=0)
        assert low == pytest.approx(closed_form(p, code)[2], rel=1e-6, abs=0)
        assert f'code {code}: the stall timer forced the high half' in result.stderr


def test_check_bench_that_cannot_run_fails(tmp_path):
    p = read_params(case('model_nominal.txt'))
    write_params(tmp_path / 'no_delay.txt', dict(p, loop_a=[0.0] * 16, tx=[0.0] * 16))
    result = run(CHECK, str(tmp_path / 'no_delay.txt'))
    assert result.returncode != 0
    assert 'the stall check needs a loop delay' in result.stdout + result.stderr


@pytest.mark.parametrize('name', sorted(GARBLED))
@pytest.mark.parametrize('binary', [MODEL, CHECK])
def test_garbled_case_stops(binary, name):
    result = run(binary, case(name))
    assert result.returncode != 0
    assert 'model done' not in result.stdout and 'checks passed' not in result.stdout
    assert GARBLED[name] in result.stdout + result.stderr


@pytest.mark.parametrize('binary', [MODEL, CHECK])
def test_missing_file_stops(binary, tmp_path):
    result = run(binary, str(tmp_path / 'absent.txt'))
    assert result.returncode != 0
    assert 'cannot open parameter file' in result.stdout + result.stderr
    assert run(binary, None).returncode != 0
