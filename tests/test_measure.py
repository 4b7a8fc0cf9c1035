import math
import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'benches'))
import measure  # noqa: E402

SUPPLY = 1.8


def clock_wave(half_periods, start=1e-6, edge=20e-9, first_high=True, stop_after=1e-6):
    """Piecewise-linear clock with the given half periods, starting low or high."""
    points = [(0.0, 0.0 if first_high else SUPPLY)]
    level = first_high
    t = start
    for half in half_periods:
        points.append((t, points[-1][1]))
        points.append((t + edge, SUPPLY if level else 0.0))
        t += half
        level = not level
    points.append((t + stop_after, points[-1][1]))
    return points


def write(path, points, current=None):
    with open(path, 'w') as f:
        for t, v in points:
            columns = [t, v, t, SUPPLY]
            if current is not None:
                columns += [t, current(t, v)]
            f.write(' '.join(f'{x: .10e}' for x in columns) + '\n')


def square(frequency, duty, cycles=6):
    period = 1 / frequency
    return [period * duty, period * (1 - duty)] * cycles


def test_osc_reads_frequency_duty_and_power(tmp_path):
    write(tmp_path / 'osc.txt', clock_wave(square(32e3, 0.4)), current=lambda t, v: -0.5e-6)
    figures = dict(measure.osc(str(tmp_path)))
    assert figures['freq_khz'] == pytest.approx(32.0, rel=1e-4)
    assert figures['duty_pct'] == pytest.approx(40.0, abs=0.1)
    assert figures['power_uw'] == pytest.approx(0.9, rel=1e-3)


def test_osc_duty_follows_the_high_time_not_the_low_time(tmp_path):
    write(tmp_path / 'osc.txt', clock_wave(square(32e3, 0.4), first_high=False), current=lambda t, v: -0.5e-6)
    assert dict(measure.osc(str(tmp_path)))['duty_pct'] == pytest.approx(60.0, abs=0.1)


def test_osc_power_averages_over_whole_periods(tmp_path):
    write(tmp_path / 'osc.txt', clock_wave(square(32e3, 0.5)),
          current=lambda t, v: -2e-6 if v > SUPPLY / 2 else 0.0)
    assert dict(measure.osc(str(tmp_path)))['power_uw'] == pytest.approx(1.8, rel=2e-2)


def test_osc_ignores_chatter_before_settling(tmp_path):
    halves = [0.2e-6] * 20 + square(32e3, 0.5)
    write(tmp_path / 'osc.txt', clock_wave(halves), current=lambda t, v: -1e-6)
    assert dict(measure.osc(str(tmp_path)))['freq_khz'] == pytest.approx(32.0, rel=1e-4)


def test_osc_fails_without_enough_edges(tmp_path):
    write(tmp_path / 'osc.txt', clock_wave(square(32e3, 0.5, cycles=1)), current=lambda t, v: -1e-6)
    with pytest.raises(measure.MeasureError):
        measure.osc(str(tmp_path))


@pytest.mark.parametrize('first_high', [True, False])
def test_startup_ends_at_the_first_good_pair(tmp_path, first_high):
    halves = [4e-6, 21e-6, 15.7e-6, 15.25e-6, 15.25e-6] + [15.25e-6] * 8
    write(tmp_path / 'osc.txt', clock_wave(halves, start=12e-6, first_high=first_high), current=lambda t, v: -1e-6)
    # pairs: 25.0, 36.7, 30.95 (off by 1.5%), 30.5: the fourth pair ends at edge 5
    expected = 12e-6 + sum(halves[:5])
    figure = dict(measure.startup(str(tmp_path)))['first_period_us']
    assert figure == pytest.approx(expected * 1e6, abs=0.05)


def test_startup_fails_when_no_pair_settles(tmp_path):
    write(tmp_path / 'osc.txt', clock_wave([10e-6, 30e-6] * 2 + [15e-6, 13e-6] * 2), current=lambda t, v: -1e-6)
    with pytest.raises(measure.MeasureError):
        measure.startup(str(tmp_path))


def write_clock(path, frequency):
    write(path, clock_wave(square(frequency, 0.5)))


@pytest.mark.parametrize('cold, hot', [(33.0e3, 31.0e3), (31.0e3, 33.0e3)])
def test_drift_prints_cold_then_hot_against_room(tmp_path, cold, hot):
    for name, f in (('cold', cold), ('room', 32.0e3), ('hot', hot)):
        write_clock(tmp_path / f'drift_{name}.txt', f)
    figures = measure.drift(str(tmp_path))
    assert [name for name, _ in figures] == ['drift_pct', 'drift_pct']
    assert figures[0][1] == pytest.approx(100 * (cold / 32e3 - 1), abs=1e-3)
    assert figures[1][1] == pytest.approx(100 * (hot / 32e3 - 1), abs=1e-3)


@pytest.mark.parametrize('low, high', [(32.4e3, 31.8e3), (31.8e3, 32.4e3)])
def test_supply_takes_the_full_spread_in_either_order(tmp_path, low, high):
    for name, f in (('low', low), ('nominal', 32.0e3), ('high', high)):
        write_clock(tmp_path / f'supply_{name}.txt', f)
    figure = dict(measure.supply(str(tmp_path)))['change_pct']
    assert figure == pytest.approx(100 * 0.6e3 / 32e3, abs=1e-3)


def test_trim_range_has_the_right_signs(tmp_path):
    for code, f in (('0000', 29.0e3), ('1000', 32.0e3), ('1111', 34.8e3)):
        write_clock(tmp_path / f'trim_{code}.txt', f)
    figures = dict(measure.trim(str(tmp_path)))
    assert figures['low_pct'] == pytest.approx(-9.375, abs=1e-3)
    assert figures['high_pct'] == pytest.approx(8.75, abs=1e-3)


def linear_ratios(step=0.0042, default=0.31):
    return [default + (code - 8) * step for code in range(16)]


def test_trim_steps_of_a_linear_bank():
    steps = measure.trim_steps(linear_ratios())
    assert len(steps) == 15
    assert min(steps) > 1.0 and max(steps) < 1.2
    assert steps[0] > steps[-1]


def test_trim_steps_show_swapped_weights():
    # bits 1 and 2 swapped: code k holds 1*b0 + 4*b1 + 2*b2 + 8*b3 units
    units = [(k & 1) + 4 * ((k >> 1) & 1) + 2 * ((k >> 2) & 1) + 8 * ((k >> 3) & 1) for k in range(16)]
    steps = measure.trim_steps([0.31 + (u - 8) * 0.0042 for u in units])
    assert max(steps) > 3.0
    assert min(steps) < 0


def test_share_reads_sixteen_codes(tmp_path):
    for code, ratio in enumerate(linear_ratios()):
        with open(tmp_path / f'share_{code}', 'w') as f:
            f.write(f' 0.0 0.0 0.0 {SUPPLY}\n 1e-6 {ratio * SUPPLY / 2} 1e-6 {SUPPLY}\n 3e-6 {ratio * SUPPLY} 3e-6 {SUPPLY}\n')
    figures = dict(measure.share(str(tmp_path)))
    assert figures['ratio_default'] == pytest.approx(0.31)
    assert figures['step_max_pct'] == pytest.approx(max(measure.trim_steps(linear_ratios())))


def test_share_fails_on_a_missing_code(tmp_path):
    for code, ratio in enumerate(linear_ratios()[:15]):
        with open(tmp_path / f'share_{code}', 'w') as f:
            f.write(f' 0.0 0.0 0.0 {SUPPLY}\n 1e-6 {ratio} 1e-6 {SUPPLY}\n 2e-6 {ratio} 2e-6 {SUPPLY}\n')
    with pytest.raises(measure.MeasureError):
        measure.share(str(tmp_path))


@pytest.mark.parametrize('case', ['garbled_osc.txt', 'short_row_osc.txt'])
def test_load_refuses_damaged_waveforms(tmp_path, case):
    shutil.copy(os.path.join(HERE, 'cases', case), tmp_path / 'osc.txt')
    with pytest.raises(measure.MeasureError):
        measure.osc(str(tmp_path))


def test_load_refuses_a_nan_sample(tmp_path):
    write(tmp_path / 'osc.txt', clock_wave(square(32e3, 0.5)), current=lambda t, v: float('nan') if v > 1 else -1e-6)
    with pytest.raises(measure.MeasureError):
        measure.osc(str(tmp_path))


def test_load_refuses_time_running_backwards(tmp_path):
    write(tmp_path / 'osc.txt', [(0, 0), (2e-6, 1.8), (1e-6, 0)], current=lambda t, v: 0.0)
    with pytest.raises(measure.MeasureError):
        measure.osc(str(tmp_path))


def test_command_fails_loudly_and_prints_no_figure(tmp_path):
    run = subprocess.run([sys.executable, os.path.join(HERE, '..', 'benches', 'measure.py'), 'osc'],
                         env={**os.environ, 'SIGNOFF_DIR': str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode == 1
    assert run.stdout == ''
    assert 'no such waveform' in run.stderr


def test_command_prints_figures(tmp_path):
    write(tmp_path / 'osc.txt', clock_wave(square(32e3, 0.5)), current=lambda t, v: -1e-6)
    run = subprocess.run([sys.executable, os.path.join(HERE, '..', 'benches', 'measure.py'), 'osc'],
                         env={**os.environ, 'SIGNOFF_DIR': str(tmp_path)}, capture_output=True, text=True)
    assert run.returncode == 0
    lines = run.stdout.splitlines()
    assert lines[0].startswith('freq_khz = 32')
    assert [line.split(' = ')[0] for line in lines] == ['freq_khz', 'duty_pct', 'power_uw']


def ramp_wave(half_periods, start, edge=20e-9, ramp=1e-3, final=SUPPLY, stop_after=1e-6):
    """Clock that swings between the rails of a supply ramping from 0 to final over ramp."""
    supply = lambda t: final * min(t / ramp, 1.0)
    times = [0.0]
    level = False
    t = start
    switches = []
    for half in half_periods:
        switches.append(t)
        t += half
    stop = t + stop_after
    step = 0.1e-6
    k = 1
    while k * step < stop:
        times.append(k * step)
        k += 1
    for s in switches:
        times += [s, s + edge]
    times = sorted(set(times))
    rows = []
    for t in times:
        flips = sum(1 for s in switches if s + edge <= t)
        partial = [s for s in switches if s < t < s + edge]
        level = flips % 2 == 1
        value = 1.0 if level else 0.0
        if partial:
            fraction = (t - partial[0]) / edge
            value = fraction if not level else 1 - fraction
        rows.append((t, value * supply(t), supply(t)))
    return rows


def write_ramp(path, rows):
    with open(path, 'w') as f:
        for t, clock, supply in rows:
            f.write(f'{t: .10e} {clock: .10e} {t: .10e} {supply: .10e}\n')


def settled_halves(count=10, half=15.25e-6):
    return [half] * count


def ramp_figure(folder, halves, start):
    write_ramp(folder / 'ramp.txt', ramp_wave(halves, start=start))
    return dict(measure.ramp(str(folder)))['shortest_pulse_pct']


def test_ramp_finds_a_short_high_time_during_the_ramp(tmp_path):
    # the 3 us high pulse starts at 0.5 ms, where the supply is 0.9 V
    halves = [3e-6, 40e-6] + settled_halves(44)
    figure = ramp_figure(tmp_path, halves, 0.5e-3)
    assert figure == pytest.approx(100 * 3e-6 / 30.5e-6, abs=0.2)


def test_ramp_finds_a_short_low_time(tmp_path):
    halves = [20e-6, 4e-6] + settled_halves(44)
    figure = ramp_figure(tmp_path, halves, 0.5e-3)
    assert figure == pytest.approx(100 * 4e-6 / 30.5e-6, abs=0.2)


def test_ramp_sees_a_pulse_below_half_the_final_supply(tmp_path):
    # at 0.4 ms the supply is 0.72 V, below half of 1.8 V, and the pulse still counts
    halves = [5e-6, 100e-6] + settled_halves(40)
    figure = ramp_figure(tmp_path, halves, 0.4e-3)
    assert figure == pytest.approx(100 * 5e-6 / 30.5e-6, abs=0.2)


def test_ramp_of_a_clean_clock_reads_half_a_period(tmp_path):
    figure = ramp_figure(tmp_path, settled_halves(50), 0.4e-3)
    assert figure == pytest.approx(50.0, abs=0.2)


def test_ramp_ignores_a_bump_that_stays_below_the_high_level(tmp_path):
    rows = ramp_wave(settled_halves(50), start=0.4e-3)
    bumped = [(t, 0.5 * s if 0.2e-3 < t < 0.201e-3 and c < 0.1 * s else c, s) for t, c, s in rows]
    write_ramp(tmp_path / 'ramp.txt', bumped)
    figure = dict(measure.ramp(str(tmp_path)))['shortest_pulse_pct']
    assert figure == pytest.approx(50.0, abs=0.2)


def test_ramp_fails_on_a_missing_file(tmp_path):
    write_ramp(tmp_path / 'ramp_1000.txt', ramp_wave(settled_halves(50), start=0.4e-3))
    with pytest.raises(measure.MeasureError):
        measure.ramp(str(tmp_path))


def test_ramp_fails_on_a_garbled_file(tmp_path):
    (tmp_path / 'ramp.txt').write_text('0.0 0.0 0.0\n1e-6 clk 1e-6 0.1\n')
    with pytest.raises(measure.MeasureError):
        measure.ramp(str(tmp_path))


def test_ramp_fails_when_the_clock_never_settles(tmp_path):
    write_ramp(tmp_path / 'ramp.txt', ramp_wave([15e-6, 15e-6, 15e-6], start=0.9e-3))
    with pytest.raises(measure.MeasureError):
        measure.ramp(str(tmp_path))
def edge_pair_wave(delays, period=30.5e-6, start=150e-6, edge=20e-9, stop_after=2e-6):
    """in as a square wave from start, out following each edge of in after the given delay."""
    half = period / 2
    times_in = [start + k * half for k in range(len(delays))]
    points_in = [(0.0, 0.0)]
    points_out = [(0.0, 0.0)]
    level = 0.0
    for t, delay in zip(times_in, delays):
        new = SUPPLY - level
        points_in += [(t, level), (t + edge, new)]
        points_out += [(t + delay, level), (t + delay + edge, new)]
        level = new
    stop = times_in[-1] + half + stop_after
    points_in.append((stop, level))
    points_out.append((stop, level))
    return points_in, points_out


def write_pair(path, delays, **kwargs):
    points_in, points_out = edge_pair_wave(delays, **kwargs)
    times = sorted({t for t, _ in points_in} | {t for t, _ in points_out})

    def at(points, t):
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= t <= t1:
                return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
        return points[-1][1]

    with open(path, 'w') as f:
        for t in times:
            f.write(f' {t:.10e} {at(points_in, t):.6e} {t:.10e} {at(points_out, t):.6e} {t:.10e} {SUPPLY:.6e}\n')


def code_delay(code):
    return 1.0e-6 * (1.1 - 0.014 * code)


def write_delay_codes(folder, nominal_low=0.97e-6, nominal_high=1.03e-6):
    delays = []
    for window in range(16):
        delays += [code_delay((window + 8) % 16)] * 4
    write_pair(folder / 'delay_codes.txt', delays)
    write_pair(folder / 'delay_low.txt', [nominal_low] * 4)
    write_pair(folder / 'delay_high.txt', [nominal_high] * 4)


def test_delay_reads_every_code_in_its_window(tmp_path):
    write_delay_codes(tmp_path)
    figures = dict(measure.delay(str(tmp_path)))
    for code in range(16):
        assert figures[f'tx{code}_us'] == pytest.approx(1e6 * code_delay(code), abs=2e-4)
    assert figures['share_pct'] == pytest.approx(100 * 2 * code_delay(8) / 30.5e-6, rel=1e-3)
    # steps of 14 ns on 1.086 us at code 0 and on 0.89 us at code 15
    assert figures['step_min_pct'] == pytest.approx(100 * 0.014 / 1.086, abs=0.02)
    assert figures['step_max_pct'] == pytest.approx(100 * 0.014 / 0.89, abs=0.02)


@pytest.mark.parametrize('low, high', [(0.97e-6, 1.03e-6), (1.03e-6, 0.97e-6)])
def test_delay_supply_takes_the_full_spread_in_either_order(tmp_path, low, high):
    write_delay_codes(tmp_path, nominal_low=low, nominal_high=high)
    figure = dict(measure.delay(str(tmp_path)))['supply_pct']
    assert figure == pytest.approx(100 * 0.06e-6 / code_delay(8), rel=1e-3)


def test_delay_pairs_each_edge_with_its_own_sense(tmp_path):
    # an inverted output that falls 0.2 us after in rises must not pass as a delay
    points_in, _ = edge_pair_wave([1e-6] * 4)
    points_out = [(t, SUPPLY - v) for t, v in edge_pair_wave([0.2e-6] * 4)[1]]
    times = sorted({t for t, _ in points_in} | {t for t, _ in points_out})
    with open(tmp_path / 'delay_room.txt', 'w') as f:
        for t in times:
            vin = next(v for s, v in reversed(points_in) if s <= t)
            vout = next(v for s, v in reversed(points_out) if s <= t)
            f.write(f' {t:.10e} {vin} {t:.10e} {vout} {t:.10e} {SUPPLY}\n')
    with pytest.raises(measure.MeasureError):
        measure.delays(str(tmp_path / 'delay_room.txt'))


def test_delay_fails_without_its_supply_runs(tmp_path):
    write_delay_codes(tmp_path)
    os.remove(tmp_path / 'delay_high.txt')
    with pytest.raises(measure.MeasureError):
        measure.delay(str(tmp_path))


def test_delay_codes_need_no_supply_runs(tmp_path):
    write_delay_codes(tmp_path)
    os.remove(tmp_path / 'delay_low.txt')
    os.remove(tmp_path / 'delay_high.txt')
    tx, _ = measure.delay_codes(str(tmp_path))
    assert tx[0] == pytest.approx(code_delay(0), abs=2e-10)
    assert tx[15] == pytest.approx(code_delay(15), abs=2e-10)


def test_delay_fails_on_a_short_run(tmp_path):
    write_delay_codes(tmp_path)
    write_pair(tmp_path / 'delay_codes.txt', [1e-6] * 40)
    with pytest.raises(measure.MeasureError):
        measure.delay(str(tmp_path))


def test_delay_temp_exponent_of_a_power_law(tmp_path):
    for name, kelvin in (('cold', 233.15), ('room', 300.15), ('hot', 358.15)):
        write_pair(tmp_path / f'delay_{name}.txt', [1e-6 * (kelvin / 300.15) ** -1.8] * 4)
    figures = dict(measure.delay_temp(str(tmp_path)))
    assert figures['exponent_cold'] == pytest.approx(-1.8, abs=0.01)
    assert figures['exponent_hot'] == pytest.approx(-1.8, abs=0.01)
    assert figures['tx_cold_us'] > figures['tx_room_us'] > figures['tx_hot_us']


def write_reference(path, ramp, tau, final=0.068, stop=None, start_delay=0.0):
    stop = stop or ramp + 400e-6
    with open(path, 'w') as f:
        steps = 4000
        for k in range(steps + 1):
            t = stop * k / steps
            supply = SUPPLY * min(t / ramp, 1.0)
            running = max(t - ramp - start_delay, 0.0)
            value = final * (1 - math.exp(-running / tau)) if t > ramp + start_delay else 0.0
            f.write(f' {t:.10e} {value:.8e} {t:.10e} {supply:.6e}\n')


def test_reference_settling_time_after_the_ramp(tmp_path):
    write_reference(tmp_path / 'reference_fast.txt', 10e-6, 10e-6)
    write_reference(tmp_path / 'reference_slow.txt', 1e-3, 20e-6)
    figures = measure.reference(str(tmp_path))
    assert [name for name, _ in figures] == ['settle_us', 'settle_us', 'ptat_mv', 'ptat_mv']
    # exp(-t/tau) = 0.01 at t = 4.605 tau
    assert figures[0][1] == pytest.approx(46.05, abs=0.5)
    assert figures[1][1] == pytest.approx(92.1, abs=1.0)
    assert figures[2][1] == pytest.approx(68.0, rel=1e-3)


def test_reference_fails_when_it_stays_at_zero(tmp_path):
    write_reference(tmp_path / 'reference_fast.txt', 10e-6, 10e-6, final=1e-4)
    write_reference(tmp_path / 'reference_slow.txt', 1e-3, 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.reference(str(tmp_path))


def test_reference_fails_when_it_has_not_settled(tmp_path):
    write_reference(tmp_path / 'reference_fast.txt', 10e-6, 300e-6)
    write_reference(tmp_path / 'reference_slow.txt', 1e-3, 10e-6)
    with pytest.raises(measure.MeasureError):
        measure.reference(str(tmp_path))


@pytest.mark.parametrize('fast, slow', [(0.052, 0.030), (0.030, 0.052)])
def test_reference_fails_when_the_ramps_end_apart(tmp_path, fast, slow):
    write_reference(tmp_path / 'reference_fast.txt', 10e-6, 10e-6, final=fast)
    write_reference(tmp_path / 'reference_slow.txt', 1e-3, 10e-6, final=slow)
    with pytest.raises(measure.MeasureError):
        measure.reference(str(tmp_path))


def phase_rows(order_a, order_b, cycles=4, half=10e-6, edge=1e-12, supply=SUPPLY):
    """pre1, pre1b, ph2, pre2, pre2b, ph1 and the supply. Arms take turns to swap. At each swap the arm's
    pre falls, and its preb rises and its share closes after the delays given as order_a or order_b."""
    events = []
    for k in range(cycles):
        swap = (k + 1) * half
        arm = 'a' if k % 2 == 0 else 'b'
        preb_lag, share_lag = order_a if arm == 'a' else order_b
        events.append((arm, swap, preb_lag, share_lag))

    def ramp(t, start, rising):
        fraction = min(max((t - start) / edge, 0.0), 1.0)
        return fraction if rising else 1 - fraction

    times = sorted({0.0, (cycles + 1) * half} | {e[1] + d + s for e in events for d in (0, e[2], e[3])
                                                 for s in (0.0, edge)})
    rows = []
    for t in times:
        values = {'pre1': 1.0, 'pre1b': 0.0, 'ph2': 0.0, 'pre2': 1.0, 'pre2b': 0.0, 'ph1': 0.0}
        for arm, swap, preb_lag, share_lag in events:
            if t < swap - half / 2 or t > swap + half / 2:
                continue
            pre, preb, share = ('pre1', 'pre1b', 'ph2') if arm == 'a' else ('pre2', 'pre2b', 'ph1')
            values[pre] = ramp(t, swap, False)
            values[preb] = ramp(t, swap + preb_lag, True)
            values[share] = ramp(t, swap + share_lag, True)
        rows.append((t, [supply * values[n] for n in ('pre1', 'pre1b', 'ph2', 'pre2', 'pre2b', 'ph1')] + [supply]))
    return rows


def write_phases(path, rows):
    with open(path, 'w') as f:
        for t, values in rows:
            f.write(' '.join(f'{t: .10e} {v: .10e}' for v in values) + '\n')


def test_phases_gap_runs_from_the_later_precharge_gate(tmp_path):
    write_phases(tmp_path / 'phases.txt', phase_rows((1e-9, 5e-9), (1e-9, 5e-9)))
    figures = dict(measure.phases(str(tmp_path)))
    assert figures['gap_a_ns'] == pytest.approx(4.0, abs=0.01)
    assert figures['gap_ns'] == pytest.approx(4.0, abs=0.01)


@pytest.mark.parametrize('order_a, order_b, gap_a, gap_b', [((0, 3e-9), (0, 6e-9), 3.0, 6.0),
                                                             ((0, 6e-9), (0, 3e-9), 6.0, 3.0)])
def test_phases_takes_the_worse_arm_in_either_order(tmp_path, order_a, order_b, gap_a, gap_b):
    write_phases(tmp_path / 'phases.txt', phase_rows(order_a, order_b))
    figures = dict(measure.phases(str(tmp_path)))
    assert figures['gap_a_ns'] == pytest.approx(gap_a, abs=0.01)
    assert figures['gap_b_ns'] == pytest.approx(gap_b, abs=0.01)
    assert figures['gap_ns'] == pytest.approx(3.0, abs=0.01)


def test_phases_overlap_reads_negative(tmp_path):
    write_phases(tmp_path / 'phases.txt', phase_rows((2e-9, 0.5e-9), (0, 4e-9)))
    assert dict(measure.phases(str(tmp_path)))['gap_a_ns'] == pytest.approx(-1.5, abs=0.01)


def test_phases_fails_without_share_closings(tmp_path):
    write_phases(tmp_path / 'phases.txt', phase_rows((0, 3e-9), (0, 3e-9), cycles=2))
    with pytest.raises(measure.MeasureError):
        measure.phases(str(tmp_path))


def test_phases_fails_on_a_missing_waveform(tmp_path):
    with pytest.raises(measure.MeasureError, match='no such waveform'):
        measure.phases(str(tmp_path))


def test_phases_refuses_a_garbled_waveform(tmp_path):
    shutil.copy(os.path.join(HERE, 'cases', 'garbled_phases.txt'), tmp_path / 'phases.txt')
    with pytest.raises(measure.MeasureError):
        measure.phases(str(tmp_path))


JITTER_TEMPERATURE = 27.0
JITTER_RESISTANCE = 5.6e6
COMPARATOR_POLE = 1e6


def thermal_density(resistance=JITTER_RESISTANCE, temperature=JITTER_TEMPERATURE):
    return math.sqrt(4 * measure.BOLTZMANN * (temperature + 273.15) * resistance)


def comparator_gain(f, gain=200.0):
    return gain / math.sqrt(1 + (f / COMPARATOR_POLE) ** 2)


def write_jitter(folder, decay=None, reference=lambda f: 2e-8, referred=lambda f: 1e-7, gain=comparator_gain,
                 charged=lambda f: 2e-9, reset=lambda f: 1e-9, crossing=(5e4, 30e-6, JITTER_RESISTANCE, 0.3)):
    """Noise densities on a grid of 100 points a decade from 1 Hz to 1 GHz, and the crossing file."""
    decay = decay or (lambda f: thermal_density())
    with open(os.path.join(folder, 'jitter_noise.txt'), 'w') as file:
        for k in range(901):
            f = 10 ** (k / 100)
            values = [decay(f), reference(f), referred(f) * gain(f), referred(f), charged(f), reset(f)]
            file.write(' '.join(f'{f: .10e} {v: .10e}' for v in values) + '\n')
    with open(os.path.join(folder, 'jitter_crossing.txt'), 'w') as file:
        file.write(' '.join(f'{x:.6g}' for x in crossing) + '\n')


def passed_band(low, top=1e9):
    """Integral of the comparator's normalised power gain from low to top."""
    return COMPARATOR_POLE * (math.atan(top / COMPARATOR_POLE) - math.atan(low / COMPARATOR_POLE))


@pytest.fixture
def corner_temperature(monkeypatch):
    monkeypatch.setenv('SIGNOFF_TEMP', str(JITTER_TEMPERATURE))


def test_jitter_sums_the_parts_over_the_band(tmp_path, corner_temperature):
    write_jitter(str(tmp_path))
    figures = dict(measure.jitter(str(tmp_path)))
    period, slope = 30e-6, 5e4
    low = 1 / (math.pi * math.exp(0.5772156649) * period)
    decay = thermal_density() * math.sqrt(passed_band(low))
    held = 2e-8 * math.sqrt(passed_band(low))
    sampled = math.sqrt((0.3 * 2e-9) ** 2 * (1e9 - 1) + (0.7 * 1e-9) ** 2 * (1e9 - 1))
    comparator = 1e-7 * math.sqrt(passed_band(low))
    crossing = math.sqrt(decay ** 2 + held ** 2 + sampled ** 2 + comparator ** 2) / slope
    assert figures['band_low_khz'] == pytest.approx(1e-3 * low, rel=1e-6)
    assert figures['decay_noise_uv'] == pytest.approx(1e6 * decay, rel=2e-3)
    assert figures['reference_held_uv'] == pytest.approx(1e6 * held, rel=2e-3)
    assert figures['reference_sampled_uv'] == pytest.approx(1e6 * sampled, rel=2e-3)
    assert figures['comparator_noise_uv'] == pytest.approx(1e6 * comparator, rel=2e-3)
    assert figures['slope_mv_per_us'] == pytest.approx(50.0)
    assert figures['crossing_sigma_ns'] == pytest.approx(1e9 * crossing, rel=2e-3)
    assert figures['period_jitter_pct'] == pytest.approx(100 * math.sqrt(2) * crossing / period, rel=2e-3)
    assert figures['resistor_noise_ratio'] == pytest.approx(1.0, abs=2e-3)


def test_jitter_shares_the_precharge_noise_in_the_ratio_of_the_pair(tmp_path, corner_temperature):
    write_jitter(str(tmp_path), charged=lambda f: 4e-9, reset=lambda f: 1e-10, crossing=(5e4, 30e-6, JITTER_RESISTANCE, 0.2))
    sampled = math.sqrt((0.2 * 4e-9) ** 2 * (1e9 - 1) + (0.8 * 1e-10) ** 2 * (1e9 - 1))
    assert dict(measure.jitter(str(tmp_path)))['reference_sampled_uv'] == pytest.approx(1e6 * sampled, rel=2e-3)


@pytest.mark.parametrize('gain', [100.0, 400.0])
def test_jitter_refers_the_comparator_to_its_input(tmp_path, corner_temperature, gain):
    write_jitter(str(tmp_path), gain=lambda f: comparator_gain(f, gain))
    low = 1 / (math.pi * math.exp(0.5772156649) * 30e-6)
    figures = dict(measure.jitter(str(tmp_path)))
    assert figures['comparator_gain'] == pytest.approx(gain, rel=1e-6)
    assert figures['comparator_noise_uv'] == pytest.approx(0.1 * math.sqrt(passed_band(low)), rel=2e-3)


def test_jitter_leaves_out_noise_below_the_band(tmp_path, corner_temperature):
    write_jitter(str(tmp_path), reference=lambda f: 1e-5 if f < 500 else 1e-12)
    assert dict(measure.jitter(str(tmp_path)))['reference_held_uv'] < 0.01


def test_jitter_fails_when_the_resistor_makes_no_noise(tmp_path, corner_temperature):
    write_jitter(str(tmp_path), decay=lambda f: 0.3 * thermal_density())
    with pytest.raises(measure.MeasureError, match='4kTR'):
        measure.jitter(str(tmp_path))


@pytest.mark.parametrize('crossing', [(-5e4, 30e-6, JITTER_RESISTANCE, 0.3), (5e4, 30e-6, JITTER_RESISTANCE, 1.3)])
def test_jitter_refuses_a_falling_slope_or_a_ratio_above_one(tmp_path, corner_temperature, crossing):
    write_jitter(str(tmp_path), crossing=crossing)
    with pytest.raises(measure.MeasureError):
        measure.jitter(str(tmp_path))


def test_jitter_fails_on_missing_files(tmp_path, corner_temperature):
    with pytest.raises(measure.MeasureError, match='no such waveform'):
        measure.jitter(str(tmp_path))
    write_jitter(str(tmp_path))
    os.remove(tmp_path / 'jitter_crossing.txt')
    with pytest.raises(measure.MeasureError, match='no such file'):
        measure.jitter(str(tmp_path))


def test_jitter_refuses_garbled_inputs(tmp_path, corner_temperature):
    write_jitter(str(tmp_path))
    shutil.copy(os.path.join(HERE, 'cases', 'jitter_short_crossing.txt'), tmp_path / 'jitter_crossing.txt')
    with pytest.raises(measure.MeasureError, match='expected slope'):
        measure.jitter(str(tmp_path))
    write_jitter(str(tmp_path))
    shutil.copy(os.path.join(HERE, 'cases', 'jitter_garbled_noise.txt'), tmp_path / 'jitter_noise.txt')
    with pytest.raises(measure.MeasureError):
        measure.jitter(str(tmp_path))


def test_jitter_needs_the_corner_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv('SIGNOFF_TEMP', raising=False)
    write_jitter(str(tmp_path))
    with pytest.raises(measure.MeasureError, match='SIGNOFF_TEMP'):
        measure.jitter(str(tmp_path))


def test_supply_settled_at_the_fraction_of_the_final_supply():
    time = [k * 1e-6 for k in range(11)]
    supply = [min(0.2 * k, 1.8) for k in range(11)]
    assert measure.supply_settled(time, supply, 0.99) == pytest.approx(9e-6)
    assert measure.supply_settled(time, supply, 0.5) == pytest.approx(5e-6)


@pytest.mark.parametrize('supply', [[0.0] * 5, [1.8, 1.2, 0.6, 0.0, -0.1]])
def test_supply_settled_fails_on_a_supply_that_ends_at_or_below_zero(supply):
    with pytest.raises(measure.MeasureError):
        measure.supply_settled([k * 1e-6 for k in range(5)], supply, 0.99)


def test_reference_fails_on_a_dead_supply(tmp_path):
    for name in ('reference_fast.txt', 'reference_slow.txt'):
        with open(tmp_path / name, 'w') as f:
            for k in range(20):
                f.write(f' {k * 1e-6:.6e} 0.05 {k * 1e-6:.6e} 0\n')
    with pytest.raises(measure.MeasureError):
        measure.reference(str(tmp_path))


def core_rows(decay_a, decay_b, half=30e-6, gap=0.2e-6, supply=SUPPLY, step=10e-9):
    """voa, vob, ph1, ph2 and the supply of the coarse core deck: each arm is released at the start
    of its phase, rises to the supply and decays exponentially to cross the other's reference of
    0.55 V after the given time, then holds the reference while the other decays."""
    starts_a = [2.2e-6, 2.2e-6 + 2 * (half + gap)]
    starts_b = [s + half + gap for s in starts_a]
    reference = 0.55
    rows = []
    stop = starts_b[1] + half + 1e-6
    for k in range(int(stop / step) + 1):
        t = k * step
        values = []
        for starts, decay in ((starts_a, decay_a), (starts_b, decay_b)):
            out, phase = reference, 0.0
            for s in starts:
                if s <= t < s + half:
                    phase = supply
                    out = supply * math.exp(-(t - s) / decay * math.log(supply / reference))
            values += [out, phase]
        rows.append((t, [values[0], values[2], values[1], values[3], supply]))
    return rows


def test_decay_times_from_each_release_to_its_crossing(tmp_path):
    write_phases(tmp_path / 'core.txt', core_rows(20e-6, 21e-6))
    decay_a, decay_b = measure.decay_times(str(tmp_path / 'core.txt'))
    assert decay_a == pytest.approx(20e-6, abs=20e-9)
    assert decay_b == pytest.approx(21e-6, abs=20e-9)


def test_decay_times_fail_when_an_arm_never_crosses(tmp_path):
    write_phases(tmp_path / 'core.txt', core_rows(20e-6, 60e-6))
    with pytest.raises(measure.MeasureError):
        measure.decay_times(str(tmp_path / 'core.txt'))


def test_coarse_steps_of_the_law():
    decays = [1 + 0.05 * (8 - k) for k in range(16)]
    steps = measure.coarse_steps(decays)
    assert steps[0] == pytest.approx(100 * (1.40 / 1.35 - 1))
    assert steps[-1] == pytest.approx(100 * (0.70 / 0.65 - 1))
    assert max(steps) == steps[-1]


@pytest.mark.parametrize('low, high', [(0.65, 0.70), (0.70, 0.65)])
def test_coarse_steps_keep_the_sign_of_a_reversed_pair(low, high):
    steps = measure.coarse_steps([0.75, low, high])
    assert steps[1] == pytest.approx(100 * (low / high - 1))
    assert (steps[1] < 0) == (low < high)


def test_coarse_reads_range_and_steps(tmp_path):
    write(tmp_path / 'coarse_0000.txt', clock_wave(square(24e3, 0.5)))
    write(tmp_path / 'coarse_1000.txt', clock_wave(square(32e3, 0.5)))
    write(tmp_path / 'coarse_1111.txt', clock_wave(square(46e3, 0.5)))
    for code in range(16):
        decay = 10e-6 * (1 + 0.05 * (8 - code))
        write_phases(tmp_path / f'coarse_core_{code}.txt', core_rows(decay, decay))
    figures = dict(measure.coarse(str(tmp_path)))
    assert figures['low_pct'] == pytest.approx(-25.0, abs=0.01)
    assert figures['high_pct'] == pytest.approx(43.75, abs=0.01)
    assert figures['step_max_pct'] == pytest.approx(100 * (0.70 / 0.65 - 1), abs=0.02)
    assert figures['decay_step_max_pct'] == pytest.approx(100 * (0.70 / 0.65 - 1), abs=0.02)
    assert figures['tau_0000_us'] == pytest.approx(14.0 / math.log(SUPPLY / 0.55), rel=1e-3)


def test_decay_shapes_read_each_arm_time_constant(tmp_path):
    write_phases(tmp_path / 'core.txt', core_rows(20e-6, 15e-6))
    tau_a, tau_b = measure.decay_shapes(str(tmp_path / 'core.txt'))
    assert tau_a == pytest.approx(20e-6 / math.log(SUPPLY / 0.55), rel=1e-3)
    assert tau_b == pytest.approx(15e-6 / math.log(SUPPLY / 0.55), rel=1e-3)


def test_coarse_fails_on_a_missing_code(tmp_path):
    for code in ('0000', '1000', '1111'):
        write(tmp_path / f'coarse_{code}.txt', clock_wave(square(32e3, 0.5)))
    for code in range(15):
        write_phases(tmp_path / f'coarse_core_{code}.txt', core_rows(10e-6, 10e-6))
    with pytest.raises(measure.MeasureError):
        measure.coarse(str(tmp_path))


def logic_wave(events, stop, edge=20e-9):
    """A full-swing signal from (time, level) events, starting low."""
    points = [(0.0, 0.0)]
    for t, high in events:
        points += [(t, points[-1][1]), (t + edge, SUPPLY if high else 0.0)]
    return points + [(stop, points[-1][1])]


def sample(points, t):
    for (ta, va), (tb, vb) in zip(points, points[1:]):
        if ta <= t <= tb:
            return va if tb == ta else va + (vb - va) * (t - ta) / (tb - ta)
    return points[-1][1]


def write_enable(path, clock, divided, run, en, current, stop, step=0.25e-6):
    times = sorted({t for wave in (clock, divided, run, en) for t, _ in wave}
                   | {k * step for k in range(int(stop / step) + 1)})
    with open(path, 'w') as f:
        for t in times:
            values = [sample(clock, t), sample(divided, t), sample(run, t), sample(en, t), SUPPLY, current(t)]
            f.write(' '.join(f'{t: .10e} {v: .10e}' for v in values) + '\n')


def clock_events(start, halves):
    events, t, high = [], start, True
    for half in halves:
        events.append((t, high))
        t += half
        high = not high
    return events, t


HALF = 15e-6


def enable_case(folder, first_halves=(), restart_at=(200e-6, 420e-6), divided=(), stop=600e-6, current=5e-9):
    """Clock from 10 us; en falls at 100, 320 and 500 us and rises at 200 and 420 us; each stop
    comes on the third falling clk edge after en falls; clk restarts 20 us after en rises, its first
    half periods given per restart."""
    events, _ = clock_events(10e-6, [HALF] * 12)
    run_events = [(0.0, True)]
    en_events = [(0.0, True)]
    for fall, rise, halves in zip((100e-6, 320e-6), restart_at, first_halves or ([HALF] * 14, [HALF] * 14)):
        falling = [t for t, high in events if not high and t > fall]
        events = [e for e in events if e[0] <= falling[2]]
        run_events += [(falling[2] + 1e-6, False), (rise, True)]
        en_events += [(fall, False), (rise, True)]
        more, _ = clock_events(rise + 20e-6, halves)
        events += more
    falling = [t for t, high in events if not high and t > 500e-6]
    events = [e for e in events if e[0] <= falling[2]]
    run_events.append((falling[2] + 1e-6, False))
    en_events.append((500e-6, False))
    write_enable(folder / 'enable.txt', logic_wave(events, stop), logic_wave(list(divided), stop),
                 logic_wave(run_events, stop), logic_wave(en_events, stop), lambda t: current if t > 570e-6 else 1e-6, stop)
    return dict(measure.enable(str(folder)))


def test_enable_reads_a_clean_stop_and_restart(tmp_path):
    figures = enable_case(tmp_path)
    assert figures['shutdown_na'] == pytest.approx(5.0, rel=1e-3)
    # the first full period after each restart ends two half periods after the first edge
    assert figures['first_period_us'] == pytest.approx(20 + 2 * HALF * 1e6, abs=0.05)
    assert figures['shortest_pulse_pct'] == pytest.approx(50.0, abs=0.1)
    assert figures['clk_1k_edges'] == 0
    assert figures['fall_phase_1'] == pytest.approx((100 - 70) / 30, abs=1e-3)


@pytest.mark.parametrize('late', [0, 1])
def test_enable_takes_the_later_first_period_of_either_restart(tmp_path, late):
    slow = [4e-6, 20e-6] + [HALF] * 12
    halves = [[HALF] * 14, [HALF] * 14]
    halves[late] = slow
    figures = enable_case(tmp_path, first_halves=halves)
    # pairs of the slow restart: 24 and 35 us, then 30 us ending four half periods after its first edge
    assert figures['first_period_us'] == pytest.approx(20 + 4 + 20 + 15 + 15, abs=0.05)


def test_enable_finds_a_short_clk_pulse_after_a_restart(tmp_path):
    figures = enable_case(tmp_path, first_halves=([3e-6, 27e-6] + [HALF] * 12, [HALF] * 14))
    assert figures['shortest_pulse_pct'] == pytest.approx(100 * 3 / 30, abs=0.1)


def test_enable_finds_a_short_clk_1k_pulse(tmp_path):
    figures = enable_case(tmp_path, divided=[(250e-6, True), (310e-6, False)])
    assert figures['clk_1k_edges'] == 2
    assert figures['shortest_pulse_pct'] == pytest.approx(100 * 60 / (32 * 30), abs=0.05)


def test_enable_fails_when_run_never_falls(tmp_path):
    enable_case(tmp_path)
    rows = (tmp_path / 'enable.txt').read_text().splitlines()
    with open(tmp_path / 'enable.txt', 'w') as f:
        for row in rows:
            fields = row.split()
            if float(fields[0]) > 300e-6:
                fields[5] = f'{SUPPLY: .10e}'
            f.write(' '.join(fields) + '\n')
    with pytest.raises(measure.MeasureError, match='run does not fall'):
        measure.enable(str(tmp_path))


def test_enable_fails_on_a_missing_or_garbled_waveform(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.enable(str(tmp_path))
    (tmp_path / 'enable.txt').write_text('0 0 0 0 0 0 0 0 0 0 0 0\n1e-6 clk 1e-6 0 1e-6 0 1e-6 0 1e-6 0 1e-6 0\n')
    with pytest.raises(measure.MeasureError):
        measure.enable(str(tmp_path))
