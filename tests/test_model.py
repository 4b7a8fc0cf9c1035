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
LINE = re.compile(r'(code|coarse) (\d+) period_s (\S+) high_s (\S+) low_s (\S+)$')
TABLES = ('loop_a', 'loop_b', 'ratio_a', 'ratio_b', 'tx')
COARSE_TABLES = ('coarse_tau_a', 'coarse_tau_b', 'coarse_tx')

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
    'model_missing_coarse.txt': 'key coarse_tx missing',
    'model_bad_coarse.txt': "value '1.2.5e-05' of coarse_tau_b is not a number",
    'model_zero_coarse.txt': 'coarse_tau_a at coarse code 15 is 0, not positive',
    'model_short_coarse.txt': 'key coarse_tau_b takes 16 value(s), found 15',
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
            params[words[0]] = values if words[0] in TABLES + COARSE_TABLES else values[0]
    return params


def write_params(path, params):
    with open(path, 'w') as f:
        for key, value in params.items():
            values = value if key in TABLES + COARSE_TABLES else [value]
            f.write(key + ' ' + ' '.join(repr(v) for v in values) + '\n')


def model_output(params, kind='code'):
    """The model's 16 lines of one kind (fine codes at coarse code 1000, or coarse codes at fine code
    1000) as (period, high, low)."""
    result = run(MODEL, params)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert lines[-1] == 'model done'
    rows = [LINE.match(line) for line in lines[:-1]]
    assert all(rows) and len(rows) == 32, result.stdout
    assert [row.group(1) for row in rows] == ['code'] * 16 + ['coarse'] * 16
    for row in rows:
        for number in row.groups()[2:]:
            assert len(re.sub(r'[^0-9]', '', number.split('e')[0]).lstrip('0')) >= 9, number
    rows = [row for row in rows if row.group(1) == kind]
    assert [int(row.group(2)) for row in rows] == list(range(16))
    return [tuple(float(row.group(i)) for i in (3, 4, 5)) for row in rows]


def half(vdd, tau, leak, start, loop, tx, threshold):
    return start + tau * math.log((vdd - leak) / (threshold - leak)) + loop + tx


def closed_form(p, code, tau_swapped=False, offset_sign=1, coarse=8):
    tau_a, tau_b = (p['tau_b'], p['tau_a']) if tau_swapped else (p['tau_a'], p['tau_b'])
    tau_a *= p['coarse_tau_a'][coarse] / p['coarse_tau_a'][8]
    tau_b *= p['coarse_tau_b'][coarse] / p['coarse_tau_b'][8]
    tx = p['tx'][code] * p['coarse_tx'][coarse] / p['coarse_tx'][8]
    offset = offset_sign * p['offset']
    high = half(p['vdd'], tau_a, p['leak_a'], p['start_a'], p['loop_a'][code], tx,
                p['ratio_b'][code] * p['vdd'] + offset)
    low = half(p['vdd'], tau_b, p['leak_b'], p['start_b'], p['loop_b'][code], tx,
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


@pytest.mark.parametrize('name', ['model_nominal.txt', 'model_offset.txt'])
def test_coarse_periods_match_closed_form(name):
    p = read_params(case(name))
    fine = model_output(case(name))
    coarse = model_output(case(name), 'coarse')
    for code, measured in enumerate(coarse):
        for got, expected in zip(measured, closed_form(p, 8, coarse=code)):
            assert got == pytest.approx(expected, rel=1e-6, abs=0)
    # the default coarse code gives the default fine code's figures exactly
    assert coarse[8] == fine[8]
    # code 0000 lengthens the period by about its tables' 1.4 and code 1111 shortens it by about 0.65
    assert coarse[0][0] / coarse[8][0] == pytest.approx(1.4, abs=0.03)
    assert coarse[15][0] / coarse[8][0] == pytest.approx(0.65, abs=0.03)


def test_coarse_tables_act_on_their_own_arm(tmp_path):
    """Arm a's table shorter than arm b's at the low codes and longer at the high codes, then the
    tables exchanged: each arm's half follows its own table."""
    p = read_params(case('model_nominal.txt'))
    law = [1 + 0.05 * (8 - k) for k in range(16)]
    steep = [1 + 0.06 * (8 - k) for k in range(16)]
    for first, second in ((law, steep), (steep, law)):
        tables = dict(p, coarse_tau_a=[1.2e-5 * x for x in first], coarse_tau_b=[1.25e-5 * x for x in second])
        write_params(tmp_path / 'tables.txt', tables)
        coarse = model_output(str(tmp_path / 'tables.txt'), 'coarse')
        for code in (0, 3, 12, 15):
            _, high, low = coarse[code]
            _, high_8, low_8 = coarse[8]
            assert high == pytest.approx(closed_form(tables, 8, coarse=code)[1], rel=1e-6, abs=0)
            assert low == pytest.approx(closed_form(tables, 8, coarse=code)[2], rel=1e-6, abs=0)
            # the steeper table moves its arm's half further from code 1000
            steeper_high = abs(high / high_8 - 1) > abs(low / low_8 - 1)
            assert steeper_high == (first is steep)


def test_coarse_frequency_follows_the_tables_both_ways(tmp_path):
    p = read_params(case('model_nominal.txt'))
    rising = [period for period, _, _ in model_output(case('model_nominal.txt'), 'coarse')]
    assert all(later < earlier for earlier, later in zip(rising, rising[1:]))
    reversed_tables = dict(p, **{key: p[key][::-1] for key in COARSE_TABLES})
    write_params(tmp_path / 'reversed.txt', reversed_tables)
    falling = [period for period, _, _ in model_output(str(tmp_path / 'reversed.txt'), 'coarse')]
    assert all(later > earlier for earlier, later in zip(falling, falling[1:]))
    assert falling[8] == pytest.approx(rising[8], rel=1e-12)
    result = run(CHECK, str(tmp_path / 'reversed.txt'))
    assert result.returncode == 0, result.stdout + result.stderr


def test_coarse_tx_scales_the_delay_stage_alone(tmp_path):
    p = read_params(case('model_nominal.txt'))
    doubled = dict(p, coarse_tx=[2 * x if k == 3 else x for k, x in enumerate(p['coarse_tx'])])
    write_params(tmp_path / 'doubled.txt', doubled)
    before = model_output(case('model_nominal.txt'), 'coarse')
    after = model_output(str(tmp_path / 'doubled.txt'), 'coarse')
    added = p['tx'][8] * p['coarse_tx'][3] / p['coarse_tx'][8]
    assert after[3][1] - before[3][1] == pytest.approx(added, rel=1e-6)
    assert after[3][2] - before[3][2] == pytest.approx(added, rel=1e-6)
    for code in set(range(16)) - {3}:
        assert after[code] == before[code]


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


@pytest.mark.parametrize('corner', ['tt', 'slow_cold', 'fast_hot'])
def test_corner_files_pass_the_check_bench(corner):
    path = case(f'model_{corner}.txt')
    with open(path) as f:
        assert f.readline() == f'# written by make logic_params from the model bench at {corner}\n'
    result = run(CHECK, path)
    assert result.returncode == 0, result.stdout + result.stderr
    p = read_params(path)
    coarse = model_output(path, 'coarse')
    assert coarse[0][0] > coarse[8][0] > coarse[15][0]
    for code in (0, 8, 15):
        for got, expected in zip(coarse[code], closed_form(p, 8, coarse=code)):
            assert got == pytest.approx(expected, rel=1e-6, abs=0)
