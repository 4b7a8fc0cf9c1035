import math
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'benches'))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402

SUPPLY = 1.8
TAU = 12.4e-6


def decay(t, tau=TAU, leak=-0.01, start=30e-9):
    return leak + (SUPPLY - leak) * math.exp(-(t - start) / tau)


def write(path, rows):
    with open(path, 'w') as f:
        for row in rows:
            f.write(' '.join(f'{row[0]: .12e} {x: .12e}' for x in row[1:]) + '\n')


def times_at(levels, tau=TAU, leak=-0.01, start=30e-9):
    return [start + tau * math.log((SUPPLY - leak) / (level - leak)) for level in levels]


def test_decay_fit_known_answer():
    levels = [fraction * SUPPLY for fraction in model.LEVELS]
    tau, leak, start = model.decay_fit(times_at(levels), levels, SUPPLY)
    assert tau == pytest.approx(TAU, rel=1e-6)
    assert leak == pytest.approx(-0.01, abs=1e-6)
    assert start == pytest.approx(30e-9, abs=1e-12)


def test_decay_fit_positive_leak():
    levels = [fraction * SUPPLY for fraction in model.LEVELS]
    tau, leak, _ = model.decay_fit(times_at(levels, leak=0.02), levels, SUPPLY)
    assert leak == pytest.approx(0.02, abs=1e-6)
    assert tau == pytest.approx(TAU, rel=1e-6)


def test_decay_fit_swapped_times_fail():
    levels = [fraction * SUPPLY for fraction in model.LEVELS]
    times = times_at(levels)
    with pytest.raises(MeasureError):
        model.decay_fit([times[1], times[0], times[2]], levels, SUPPLY)


def test_regression_known_answer():
    slope, intercept = model.regression([1.0, 2.0, 4.0], [5.0, 7.0, 11.0])
    assert slope == pytest.approx(2.0)
    assert intercept == pytest.approx(3.0)
    with pytest.raises(MeasureError):
        model.regression([1.0, 1.0], [2.0, 3.0])


def core_wave(path, ratio_a, ratio_b, tau_a=TAU, tau_b=1.1 * TAU):
    """Core bench waveform from 50 us: arm a released at 52.2 us and arm b at 77.2 us."""
    rows = []
    for step in range(5300):
        t = 50e-6 + step * 10e-9
        ph1 = SUPPLY if 52.2e-6 <= t < 77e-6 else 0.0
        ph2 = SUPPLY if t < 52e-6 or t >= 77.2e-6 else 0.0
        # each output leaves its shared level one sample after its release
        if t < 52.21e-6:
            voa, vob = ratio_a * SUPPLY, 0.1
        elif t < 77.21e-6:
            voa, vob = decay(t - 52.2e-6, tau=tau_a, start=0.0), ratio_b * SUPPLY
        else:
            voa, vob = ratio_a * SUPPLY, decay(t - 77.2e-6, tau=tau_b, start=0.0)
        rows.append((t, voa, vob, ph1, ph2, SUPPLY))
    write(path, rows)


def test_core_parameters_known_answer(tmp_path):
    for code in range(16):
        core_wave(tmp_path / f'core_{code}', 0.29 + 0.004 * code, 0.30 + 0.004 * code)
    core = model.core_parameters(str(tmp_path))
    assert core['tau_a'] == pytest.approx(TAU, rel=1e-3)
    assert core['tau_b'] == pytest.approx(1.1 * TAU, rel=1e-3)
    assert core['leak_a'] == pytest.approx(-0.01, abs=2e-4)
    # arm a crosses arm b's level, and the other way round
    assert core['ratio_b'][3] == pytest.approx(0.312, abs=1e-4)
    assert core['ratio_a'][3] == pytest.approx(0.302, abs=1e-4)
    assert model.fit_error(core) < 2e-9


def test_core_parameters_missing_code_fails(tmp_path):
    for code in range(15):
        core_wave(tmp_path / f'core_{code}', 0.3, 0.3)
    with pytest.raises(MeasureError):
        model.core_parameters(str(tmp_path))


def test_offset_known_answer(tmp_path):
    rows = []
    for step in range(3001):
        swept = -0.03 + step * 20e-6
        inn = 0.54
        output = SUPPLY / (1 + math.exp(-(swept - 0.004) / 1e-4))
        rows.append((swept, inn + swept, inn, output, SUPPLY))
    write(tmp_path / 'offset.txt', rows)
    assert model.offset(str(tmp_path)) == pytest.approx(0.004, abs=1e-5)


def test_offset_without_trip_fails(tmp_path):
    write(tmp_path / 'offset.txt', [(x * 1e-3, 0.5, 0.5, 1.8, 1.8) for x in range(10)])
    with pytest.raises(MeasureError):
        model.offset(str(tmp_path))


def test_loop_delays_known_answer(tmp_path):
    """Arm a crosses at 10 us and arm b is released 0.5 us later; arm b crosses at 25 us and arm a is
    released 0.7 us later. Slopes are 40 and 50 mV/us."""
    rows = []
    for step in range(3500):
        t = step * 10e-9
        voa = 0.5 - 0.04e6 * (t - 10e-6) if t < 15e-6 else 0.5
        vob = 0.5 if t < 15e-6 else 1.0 - 0.05e6 * (t - 15e-6)
        ph1 = SUPPLY if t < 10.49e-6 or t >= 25.7e-6 else 0.0
        ph2 = SUPPLY if 10.5e-6 <= t < 25.68e-6 else 0.0
        rows.append((t, voa, vob, ph1, ph2, SUPPLY))
    write(tmp_path / 'loop.txt', rows)
    loops = model.loop_delays(str(tmp_path))
    assert loops["a"][0] == pytest.approx(0.5e-6, abs=6e-9)
    assert loops["b"][0] == pytest.approx(0.7e-6, abs=6e-9)
    assert loops['a'][1] == pytest.approx(0.04e6, rel=1e-3)
    assert loops['b'][1] == pytest.approx(0.05e6, rel=1e-3)
    assert loops['a'][2] == pytest.approx(10e-9, abs=2e-9)
    assert loops['b'][2] == pytest.approx(20e-9, abs=2e-9)


def test_loop_delays_without_release_fail(tmp_path):
    rows = [(step * 10e-9, 0.5 - 0.04e6 * (step * 10e-9 - 10e-6), 0.5, 0.0, 0.0, SUPPLY) for step in range(2000)]
    write(tmp_path / 'loop.txt', rows)
    with pytest.raises(MeasureError):
        model.loop_delays(str(tmp_path))


def model_output(periods):
    lines = [f'code {code} period_s {p:.9e} high_s {p / 2:.9e} low_s {p / 2:.9e}' for code, p in enumerate(periods)]
    return '\n'.join(lines + ['model done']) + '\n'


def test_model_periods_and_trim_step():
    periods = [32e-6 / (1.01 ** code) for code in range(16)]
    read = model.model_periods(model_output(periods))
    assert read == pytest.approx(periods, rel=1e-8)
    assert model.trim_step(read) == pytest.approx(1.0, rel=1e-6)


def test_trim_step_picks_the_worst_in_either_order():
    rising = [30e-6, 29.7e-6, 29.2e-6, 29.0e-6]
    assert model.trim_step(rising) == pytest.approx(100 * (29.7 / 29.2 - 1), rel=1e-9)
    assert model.trim_step(rising[::-1]) == pytest.approx(100 * (1 - 29.2 / 29.7), rel=1e-9)


@pytest.mark.parametrize('text', [
    model_output([30e-6] * 15),
    model_output([30e-6] * 16).replace('model done\n', ''),
    model_output([30e-6] * 16).replace('period_s 3.0', 'period_s x3.0', 1),
    model_output([30e-6] * 16).replace('code 4 ', 'code 3 '),
    '',
])
def test_model_periods_garbled_fail(text):
    with pytest.raises(MeasureError):
        model.model_periods(text)


def test_parameter_file_wrong_count_fails():
    values = {key: 1.0 for key in ('vdd', 'tau_a', 'tau_b', 'leak_a', 'leak_b', 'start_a', 'start_b', 'offset', 'stall')}
    values.update(loop_a=[5e-7] * 16, loop_b=[5e-7] * 16, ratio_a=[0.3] * 16, ratio_b=[0.3] * 16, tx=[1e-6] * 15,
                  coarse_tau_a=[1.2e-5] * 16, coarse_tau_b=[1.2e-5] * 16, coarse_tx=[1e-6] * 16)
    with pytest.raises(MeasureError):
        model.parameter_file(values)
    values['tx'] = [1e-6] * 16
    values['coarse_tx'] = [1e-6] * 17
    with pytest.raises(MeasureError):
        model.parameter_file(values)
    values['coarse_tx'] = [1e-6 * (1 + 0.05 * (8 - k)) for k in range(16)]
    lines = model.parameter_file(values).splitlines()
    assert [line.split()[0] for line in lines[-4:]] == ['tx', 'coarse_tau_a', 'coarse_tau_b', 'coarse_tx']
    assert all(len(line.split()) == 17 for line in lines[-4:])
    assert float(lines[-1].split()[1]) == pytest.approx(1.4e-6)


def test_model_periods_reads_fine_and_coarse_lines_apart():
    fine = [32e-6 / (1.01 ** code) for code in range(16)]
    coarse = [32e-6 * (1 + 0.05 * (8 - code)) for code in range(16)]
    lines = [f'code {k} period_s {p:.9e} high_s {p / 2:.9e} low_s {p / 2:.9e}' for k, p in enumerate(fine)]
    lines += [f'coarse {k} period_s {p:.9e} high_s {p / 2:.9e} low_s {p / 2:.9e}' for k, p in enumerate(coarse)]
    text = '\n'.join(lines + ['model done']) + '\n'
    assert model.model_periods(text) == pytest.approx(fine, rel=1e-8)
    assert model.model_periods(text, 'coarse') == pytest.approx(coarse, rel=1e-8)
    with pytest.raises(MeasureError, match='bad line'):
        model.model_periods(text.replace('coarse 15 ', 'coarse 14 '), 'coarse')
    with pytest.raises(MeasureError, match='15 coarse codes'):
        model.model_periods('\n'.join(line for line in text.splitlines() if not line.startswith('coarse 15 ')), 'coarse')
    with pytest.raises(MeasureError, match='0 coarse codes'):
        model.model_periods(model_output(fine), 'coarse')


def coarse_core_figures():
    return {'vdd': 1.8, 'tau_a': 12e-6, 'tau_b': 12.5e-6, 'leak_a': -0.01, 'leak_b': -0.01, 'start_a': 0.2e-6, 'start_b': 0.3e-6}


def test_coarse_halves_follow_the_slower_arm():
    core = coarse_core_figures()
    halves = model.coarse_halves(core)
    lowest = 0.3e-6 + 12.5e-6 * math.log(1.81 / (0.2 * 1.8 + 0.01))
    assert halves[8] == pytest.approx(1.1 * lowest + 1e-6, rel=1e-9)
    assert halves[0] == pytest.approx(1.1 * 1.4 * lowest + 1e-6, rel=1e-9)
    assert halves[15] == pytest.approx(1.1 * 0.65 * lowest + 1e-6, rel=1e-9)
    swapped = dict(core, tau_a=core['tau_b'], tau_b=core['tau_a'], start_a=core['start_b'], start_b=core['start_a'])
    assert model.coarse_halves(swapped) == pytest.approx(halves, rel=1e-12)


def test_coarse_run_sets_the_code_and_the_phases():
    run = model.coarse_run(3, 20e-6)
    assert run['parameters'] == '.param half=2.000000e-05'
    lines = run['runs'].splitlines()
    assert lines[0] == 'alterparam coarse=3' and lines[1] == 'reset'
    assert float(lines[2].split()[2]) == pytest.approx(2.2e-6 + 80e-6 + 0.8e-6)
    assert lines[3].startswith('wrdata coarse_core_3.txt ')


def test_comparator_delays_known_answer(tmp_path):
    """Two pairs of halves, codes 3 and 5: arm a crosses at 10 and 50 us, arm b at 30 and 70 us; the
    decision follows 0.4 us after arm a's crossings and 0.6 us after arm b's."""
    rows = []
    for step in range(8000):
        t = step * 10e-9
        phase = int(t // 20e-6)
        local = t - 20e-6 * phase
        if phase % 2 == 0:
            voa, vob = 0.5 - 0.04e6 * (local - 10e-6), 0.5
        else:
            voa, vob = 0.5, 0.5 - 0.05e6 * (local - 10e-6)
        last = max([c for c in (10.4e-6, 30.6e-6, 50.4e-6, 70.6e-6) if t >= c], default=0.0)
        decision = SUPPLY if last in (10.4e-6, 50.4e-6) else 0.0
        rows.append((t, voa, vob, decision, SUPPLY))
    write(tmp_path / 'comparator.txt', rows)
    result = model.comparator_delays(str(tmp_path), [3, 5])
    assert result['a'][3][0] == pytest.approx(0.4e-6, abs=6e-9)
    assert result['b'][5][0] == pytest.approx(0.6e-6, abs=6e-9)
    assert result['a'][5][1] == pytest.approx(0.04e6, rel=1e-3)
    assert result['b'][3][1] == pytest.approx(0.05e6, rel=1e-3)
    with pytest.raises(MeasureError):
        model.comparator_delays(str(tmp_path), [3, 5, 7])


def test_core_run_lengthens_with_the_halves():
    long = model.core_run(3, 14e-6, 15e-6, (10e-9, 20e-9), 'core')
    short = model.core_run(4, 13e-6, 12e-6, (10e-9, 20e-9), 'core')
    assert long['parameters'].startswith('.param code=3 ')
    assert 'ha=1.400000e-05 hb=1.500000e-05 ga=1.000000e-08 gb=2.000000e-08' in long['parameters']
    stops = [float(run['runs'].split()[2]) for run in (long, short)]
    assert stops[0] == pytest.approx(2.2e-6 + 2 * 14e-6 + 2 * 15e-6 + 2 * 10e-9 + 20e-9 + 0.2e-6)
    assert stops[1] < stops[0]
    assert long['runs'].splitlines()[1].startswith('wrdata core_3 ')
