import math
import os
import sys


RAMP_FLOOR = 0.5

# the IP's current while stopped is the mean over this last part of the run
SHUTDOWN_WINDOW = 10e-6

# fit levels as fractions of the supply, around the crossings of every code and below the clamp of
# the output switch, which at slow_cold holds the output under 0.52 of the supply
LEVELS = (0.38, 0.29, 0.20)


class MeasureError(Exception):
    pass


def load(path, vectors):
    if not os.path.isfile(path):
        raise MeasureError(f'{path}: no such waveform')
    columns = [[] for _ in range(vectors + 1)]
    with open(path) as f:
        for number, line in enumerate(f, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * vectors:
                raise MeasureError(f'{path}:{number}: {len(fields)} columns, expected {2 * vectors}')
            try:
                values = [float(x) for x in fields]
            except ValueError:
                raise MeasureError(f'{path}:{number}: not a number')
            if not all(math.isfinite(x) for x in values):
                raise MeasureError(f'{path}:{number}: not a finite number')
            columns[0].append(values[0])
            for k in range(vectors):
                columns[k + 1].append(values[2 * k + 1])
    if len(columns[0]) < 3:
        raise MeasureError(f'{path}: too few samples')
    time = columns[0]
    if any(b < a for a, b in zip(time, time[1:])):
        raise MeasureError(f'{path}: time runs backwards')
    return columns


def crossings(time, value, level):
    edges = []
    for k in range(1, len(time)):
        a, b = value[k - 1] - level, value[k] - level
        if (a < 0) != (b < 0):
            t = time[k - 1] + (time[k] - time[k - 1]) * a / (a - b)
            edges.append((t, 1 if b >= 0 else -1))
    return edges


def mean_over(time, value, start, stop):
    area = 0.0
    for k in range(1, len(time)):
        a, b = max(time[k - 1], start), min(time[k], stop)
        if b <= a:
            continue
        span = time[k] - time[k - 1]
        va = value[k - 1] + (value[k] - value[k - 1]) * (a - time[k - 1]) / span
        vb = value[k - 1] + (value[k] - value[k - 1]) * (b - time[k - 1]) / span
        area += 0.5 * (va + vb) * (b - a)
    return area / (stop - start)


def clock_edges(time, clock, supply):
    return crossings(time, clock, 0.5 * supply[-1])


def ramp_edges(time, clock, supply):
    """Clock edges against the supply of the moment: an edge is a crossing of half the supply that
    goes on to pass 70% or 30% of it. Samples below RAMP_FLOOR volts of supply are skipped."""
    edges = []
    state = None
    half = None
    for k in range(len(time)):
        if supply[k] < RAMP_FLOOR:
            continue
        ratio = clock[k] / supply[k]
        if k > 0 and supply[k - 1] >= RAMP_FLOOR:
            a, b = clock[k - 1] - 0.5 * supply[k - 1], clock[k] - 0.5 * supply[k]
            if (a < 0) != (b < 0):
                half = time[k - 1] + (time[k] - time[k - 1]) * a / (a - b)
        if state is None:
            if ratio > 0.7 or ratio < 0.3:
                state = ratio > 0.7
            continue
        if (ratio > 0.7 and not state) or (ratio < 0.3 and state):
            state = not state
            edges.append((half if half is not None else time[k], 1 if state else -1))
    return edges


def settled(edges):
    """The last two periods of the run, after at least one whole period to settle."""
    rising = [t for t, sense in edges if sense > 0]
    if len(rising) < 4:
        raise MeasureError(f'{len(rising)} rising clock edges, at least 4 needed')
    start, stop = rising[-3], rising[-1]
    high = 0.0
    for (t, sense), (t_next, _) in zip(edges, edges[1:]):
        if sense > 0 and t >= start and t_next <= stop:
            high += t_next - t
    return start, stop, (stop - start) / 2, 100 * high / (stop - start)


def first_period(edges, period):
    """End of the first two consecutive half periods that sum to the settled period within 1%."""
    times = [t for t, _ in edges]
    for k in range(len(times) - 2):
        if abs(times[k + 2] - times[k] - period) <= 0.01 * period:
            return times[k + 2]
    raise MeasureError('no pair of half periods within 1% of the settled period')


def frequency(path):
    time, clock, supply = load(path, 2)
    _, _, period, _ = settled(clock_edges(time, clock, supply))
    return 1e-3 / period


def osc(folder):
    time, clock, supply, current = load(os.path.join(folder, 'osc.txt'), 3)
    edges = clock_edges(time, clock, supply)
    start, stop, period, duty = settled(edges)
    power = [-v * i for v, i in zip(supply, current)]
    return [('freq_khz', 1e-3 / period), ('duty_pct', duty),
            ('power_uw', 1e6 * mean_over(time, power, start, stop))]


def startup(folder):
    time, clock, supply, _ = load(os.path.join(folder, 'osc.txt'), 3)
    edges = clock_edges(time, clock, supply)
    return [('first_period_us', 1e6 * first_period(edges, settled(edges)[2]))]


def drift(folder):
    cold, room, hot = (frequency(os.path.join(folder, f'drift_{name}.txt')) for name in ('cold', 'room', 'hot'))
    return [('drift_pct', 100 * (cold / room - 1)), ('drift_pct', 100 * (hot / room - 1))]


def supply(folder):
    low, nominal, high = (frequency(os.path.join(folder, f'supply_{name}.txt')) for name in ('low', 'nominal', 'high'))
    return [('change_pct', 100 * (max(low, nominal, high) - min(low, nominal, high)) / nominal)]


def trim(folder):
    low, default, high = (frequency(os.path.join(folder, f'trim_{code}.txt')) for code in ('0000', '1000', '1111'))
    return [('low_pct', 100 * (low / default - 1)), ('high_pct', 100 * (high / default - 1))]


def second_release(path, time, phase, level):
    """The second rising edge of an arm's phase: its release in phase 3 or 4."""
    releases = [t for t, sense in crossings(time, phase, 0.5 * level) if sense > 0]
    if len(releases) < 2:
        raise MeasureError(f'{path}: {len(releases)} releases, expected 2')
    return releases[1]


def decay_times(path):
    """Each arm's time from its release in phase 3 or 4 to the crossing of the other arm's output."""
    time, out_a, out_b, phase_a, phase_b, supply = load(path, 5)
    level = supply[-1]
    gap = [a - b for a, b in zip(out_a, out_b)]
    result = []
    for phase, sign in ((phase_a, 1), (phase_b, -1)):
        release = second_release(path, time, phase, level)
        # the released output first rises well clear of the shared level, on the release edge itself
        # where the edge is fast
        above = [t for t, sense in crossings(time, [sign * g for g in gap], 0.1 * level)
                 if sense > 0 and t > release - 0.1e-6]
        if not above:
            raise MeasureError(f'{path}: no rise after the release at {release:.4g} s')
        falls = [t for t, sense in crossings(time, [sign * g for g in gap], 0.0) if sense < 0 and t > above[0]]
        if not falls:
            raise MeasureError(f'{path}: no crossing after the release at {release:.4g} s')
        result.append(falls[0] - release)
    return result


def decay_fit(times, levels, supply):
    """tau, asymptote and start of a decay leak + (supply - leak)·exp(-(t - start)/tau) that passes the
    three falling levels at the three times (all from its release)."""
    (t1, t2, t3), (l1, l2, l3) = times, levels
    if not (t1 < t2 < t3 and supply > l1 > l2 > l3 > 0):
        raise MeasureError(f'decay levels {levels} at times {times} are not in falling order')
    d12, d23 = t2 - t1, t3 - t2

    def gap(leak):
        return math.log((l1 - leak) / (l2 - leak)) / d12 - math.log((l2 - leak) / (l3 - leak)) / d23

    low, high = -supply, l3 * (1 - 1e-9)
    if gap(low) <= 0:
        raise MeasureError('the decay rises in rate instead of falling; no exponential fits it')
    for _ in range(200):
        middle = 0.5 * (low + high)
        if gap(middle) > 0:
            low = middle
        else:
            high = middle
    leak = 0.5 * (low + high)
    tau = d12 / math.log((l1 - leak) / (l2 - leak))
    start = t1 - tau * math.log((supply - leak) / (l1 - leak))
    return tau, leak, start


def decay_shapes(path):
    """Each arm's time constant in phase 3 or 4, from the times at which its output falls through the fit levels."""
    time, out_a, out_b, phase_a, phase_b, supply = load(path, 5)
    level = supply[-1]
    result = []
    for own, phase in ((out_a, phase_a), (out_b, phase_b)):
        release = second_release(path, time, phase, level)
        top = [t for t, sense in crossings(time, own, 0.45 * level) if sense > 0 and t > release - 0.1e-6]
        if not top:
            raise MeasureError(f'{path}: no rise after the release at {release:.4g} s')
        times = []
        for fraction in LEVELS:
            falls = [t for t, sense in crossings(time, own, fraction * level) if sense < 0 and t > top[0]]
            if not falls:
                raise MeasureError(f'{path}: the output does not fall through {fraction:g} of the supply')
            times.append(falls[0] - release)
        result.append(decay_fit(times, [fraction * level for fraction in LEVELS], level)[0])
    return result


def coarse_steps(times):
    """Steps between adjacent coarse codes of a time that the code scales, in % of the shorter."""
    return [100 * (low / high - 1) for low, high in zip(times, times[1:])]


def coarse(folder):
    low, default, high = (frequency(os.path.join(folder, f'coarse_{code}.txt')) for code in ('0000', '1000', '1111'))
    paths = [os.path.join(folder, f'coarse_core_{code}.txt') for code in range(16)]
    decays = [sum(decay_times(path)) for path in paths]
    taus = [sum(decay_shapes(path)) / 2 for path in paths]
    steps = coarse_steps(taus)
    return [('low_pct', 100 * (low / default - 1)), ('high_pct', 100 * (high / default - 1)),
            ('tau_0000_us', 1e6 * taus[0]), ('tau_1000_us', 1e6 * taus[8]), ('tau_1111_us', 1e6 * taus[15]),
            ('decay_step_max_pct', max(coarse_steps(decays))),
            ('step_min_pct', min(steps)), ('step_max_pct', max(steps))]


def shortest_pulse(path):
    """Shortest clock high or low time after the first edge, in % of the settled period."""
    time, clock, supply = load(path, 2)
    edges = ramp_edges(time, clock, supply)
    period = settled(edges)[2]
    times = [t for t, _ in edges]
    return 100 * min(b - a for a, b in zip(times, times[1:])) / period


def ramp(folder):
    return [('shortest_pulse_pct', shortest_pulse(os.path.join(folder, 'ramp.txt')))]


def level_edges(time, value, supply):
    """Crossings of half the settled supply."""
    return crossings(time, value, 0.5 * supply[-1])


def enable(folder):
    """Stops and restarts through en: the IP's current at the end of the last stop, the latest end of
    a first full period after en rises, and the shortest high or low time on clk and on clk_1k."""
    time, clock, divided, run, en, supply, current = load(os.path.join(folder, 'enable.txt'), 6)
    en_edges = level_edges(time, en, supply)
    falls = [t for t, sense in en_edges if sense < 0]
    if not falls:
        raise MeasureError('en never falls')
    rises = [t for t, sense in en_edges if sense > 0 and t > falls[0]]
    if not rises:
        raise MeasureError('en never rises after a stop')
    run_edges = level_edges(time, run, supply)
    stops = []
    for k, fall in enumerate(falls):
        after = [t for t, sense in run_edges if sense < 0 and t > fall]
        limit = rises[k] if k < len(rises) else time[-1]
        if not after or after[0] > limit:
            raise MeasureError(f'run does not fall after en falls at {1e6 * fall:.3f} us')
        stops.append(after[0])
    edges = ramp_edges(time, clock, supply)
    period = settled([e for e in edges if e[0] <= stops[0]])[2]
    figures = []
    for k, fall in enumerate(falls, 1):
        rising = [t for t, sense in edges if sense > 0 and t < fall]
        if not rising:
            raise MeasureError(f'no rising clk edge before en falls at {1e6 * fall:.3f} us')
        figures.append((f'fall_phase_{k}', (fall - rising[-1]) / period))
    first = 0.0
    for k, rise in enumerate(rises):
        end = stops[k + 1] if k + 1 < len(stops) else time[-1]
        first = max(first, first_period([e for e in edges if rise < e[0] <= end], period) - rise)
    times = [t for t, _ in edges]
    shortest = min(b - a for a, b in zip(times, times[1:])) / period
    divided_times = [t for t, _ in ramp_edges(time, divided, supply)]
    if len(divided_times) > 1:
        shortest = min(shortest, min(b - a for a, b in zip(divided_times, divided_times[1:])) / (32 * period))
    if time[-1] - stops[-1] < 2 * SHUTDOWN_WINDOW:
        raise MeasureError('the last stop is too short to read the settled current')
    shutdown = mean_over(time, current, time[-1] - SHUTDOWN_WINDOW, time[-1])
    return figures + [('shutdown_na', 1e9 * shutdown), ('first_period_us', 1e6 * first),
                      ('shortest_pulse_pct', 100 * shortest), ('clk_1k_edges', len(divided_times))]


def trim_steps(ratios):
    """Frequency steps between adjacent codes from the sharing ratio alone, with the loop delay left out."""
    logs = [math.log(1 / a) for a in ratios]
    return [100 * (low / high - 1) for low, high in zip(logs, logs[1:])]


def share(folder):
    ratios = []
    for code in range(16):
        time, shared, supply = load(os.path.join(folder, f'share_{code}'), 2)
        ratio = shared[-1] / supply[-1]
        if not 0 < ratio < 1:
            raise MeasureError(f'code {code}: sharing ratio {ratio:.4g} outside 0 to 1')
        ratios.append(ratio)
    steps = trim_steps(ratios)
    return [('ratio_default', ratios[8]), ('step_max_pct', max(steps)), ('step_min_pct', min(steps))]


def delays(path):
    """Delay from each edge of in to the next edge of out with the same sense, in order."""
    time, data_in, data_out, supply = load(path, 3)
    level = 0.5 * supply[-1]
    edges_in = crossings(time, data_in, level)
    edges_out = crossings(time, data_out, level)
    if len(edges_in) < 2:
        raise MeasureError(f'{path}: {len(edges_in)} input edges')
    result = []
    for t, sense in edges_in:
        later = [u for u, other in edges_out if u > t and other == sense]
        if not later:
            raise MeasureError(f'{path}: no output edge follows the input edge at {t:.4g} s')
        result.append(later[0] - t)
    period = (edges_in[-2][0] - edges_in[0][0]) / ((len(edges_in) - 2) / 2) if len(edges_in) > 2 else None
    return result, period


def delay_codes(folder):
    """tx at each trim code, in the order of the codes, and the input's period."""
    codes, period = delays(os.path.join(folder, 'delay_codes.txt'))
    if len(codes) != 64:
        raise MeasureError(f'delay_codes.txt: {len(codes)} input edges, expected 64')
    tx = [0.0] * 16
    for window in range(16):
        tx[(window + 8) % 16] = sum(codes[4 * window:4 * window + 4]) / 4
    return tx, period


def delay(folder):
    tx, period = delay_codes(folder)
    nominal = tx[8]
    low, high = (sum(delays(os.path.join(folder, f'delay_{name}.txt'))[0][:4]) / 4 for name in ('low', 'high'))
    steps = [100 * (tx[k] / tx[k + 1] - 1) for k in range(15)]
    figures = [(f'tx{code}_us', 1e6 * value) for code, value in enumerate(tx)]
    figures += [('share_pct', 100 * 2 * nominal / period),
                ('supply_pct', 100 * (max(low, nominal, high) - min(low, nominal, high)) / nominal),
                ('step_min_pct', min(steps)), ('step_max_pct', max(steps))]
    return figures


def delay_temp(folder):
    cold, room, hot = (sum(delays(os.path.join(folder, f'delay_{name}.txt'))[0][:4]) / 4
                       for name in ('cold', 'room', 'hot'))
    return [('tx_cold_us', 1e6 * cold), ('tx_room_us', 1e6 * room), ('tx_hot_us', 1e6 * hot),
            ('exponent_cold', math.log(cold / room) / math.log(233.15 / 300.15)),
            ('exponent_hot', math.log(hot / room) / math.log(358.15 / 300.15))]


def supply_settled(time, supply, fraction):
    """First time at which the supply reaches the given fraction of its final value."""
    if not supply[-1] > 0:
        raise MeasureError(f'the supply ends at {supply[-1]:.4g} V')
    for t, v in zip(time, supply):
        if v >= fraction * supply[-1]:
            return t
    raise MeasureError(f'the supply never reaches {fraction:g} of its final value')


def settling(path):
    """Time after the supply ramp's end at which the reference stays within 1% of its final value."""
    time, reference, supply = load(path, 2)
    ramp_end = supply_settled(time, supply, 0.999)
    tail = [v for t, v in zip(time, reference) if t >= 0.95 * time[-1]]
    final = sum(tail) / len(tail)
    if final < 0.005:
        raise MeasureError(f'{path}: the reference did not start ({1e3 * final:.3g} mV)')
    outside = [t for t, v in zip(time, reference) if abs(v - final) > 0.01 * final]
    last = outside[-1] if outside else time[0]
    if last >= 0.95 * time[-1]:
        raise MeasureError(f'{path}: the reference has not settled by the end of the run')
    return max(last - ramp_end, 0.0), final


def reference(folder):
    fast, final_fast = settling(os.path.join(folder, 'reference_fast.txt'))
    slow, final_slow = settling(os.path.join(folder, 'reference_slow.txt'))
    # a reference with a second operating point ends at another PTAT voltage after one of the ramps
    if abs(final_fast - final_slow) > 0.03 * max(final_fast, final_slow):
        raise MeasureError(f'the two ramps end at {1e3 * final_fast:.3g} and {1e3 * final_slow:.3g} mV of PTAT voltage')
    return [('settle_us', 1e6 * fast), ('settle_us', 1e6 * slow), ('ptat_mv', 1e3 * final_fast),
            ('ptat_mv', 1e3 * final_slow)]


def order_gaps(time, pre, preb, share, supply):
    """For each closing of the share switch, the time since the later of its arm's precharge gates
    went off. A gate counts as off within 15% of its rail, the share as closed from 15% of the supply
    up. Each closing is paired with the nearest edges, so an overlap reads negative."""
    level = supply[-1]
    settled_from = supply_settled(time, supply, 0.99)
    closings = [t for t, sense in crossings(time, share, 0.15 * level) if sense > 0 and t > settled_from]
    releases = [t for t, sense in crossings(time, pre, 0.15 * level) if sense < 0]
    releases_b = [t for t, sense in crossings(time, preb, 0.85 * level) if sense > 0]
    if len(closings) < 2 or not releases or not releases_b:
        raise MeasureError(f'{len(closings)} share closings, {len(releases)} and {len(releases_b)} precharge releases')
    nearest = lambda edges, t: min(edges, key=lambda u: abs(u - t))
    return [t - max(nearest(releases, t), nearest(releases_b, t)) for t in closings]


def phases(folder):
    time, pre1, pre1b, ph2, pre2, pre2b, ph1, supply = load(os.path.join(folder, 'phases.txt'), 7)
    arm_a = min(order_gaps(time, pre1, pre1b, ph2, supply))
    arm_b = min(order_gaps(time, pre2, pre2b, ph1, supply))
    return [('gap_a_ns', 1e9 * arm_a), ('gap_b_ns', 1e9 * arm_b), ('gap_ns', 1e9 * min(arm_a, arm_b))]


BOLTZMANN = 1.380649e-23
EULER_GAMMA = 0.5772156649


def band_power(frequency, density, low, weight=None):
    """Integral of density squared, times weight where given, from low to the last frequency."""
    if not frequency[0] <= low < frequency[-1]:
        raise MeasureError(f'band edge {low:.4g} Hz outside the sweep, {frequency[0]:.4g} to {frequency[-1]:.4g} Hz')
    weight = weight or [1.0] * len(frequency)
    power = [d * d * w for d, w in zip(density, weight)]
    total = 0.0
    for k in range(1, len(frequency)):
        a, b = frequency[k - 1], frequency[k]
        if b <= low:
            continue
        pa = power[k - 1] + (power[k] - power[k - 1]) * (max(a, low) - a) / (b - a)
        total += 0.5 * (pa + power[k]) * (b - max(a, low))
    return total


def jitter(folder):
    frequency, decay, reference, output, referred, charged, reset = load(os.path.join(folder, 'jitter_noise.txt'), 6)
    if any(b <= a for a, b in zip(frequency, frequency[1:])) or frequency[0] <= 0:
        raise MeasureError('jitter_noise.txt: frequencies do not rise from above zero')
    if min(decay + reference + output + referred + charged + reset) <= 0:
        raise MeasureError('jitter_noise.txt: a noise density is not positive')
    path = os.path.join(folder, 'jitter_crossing.txt')
    if not os.path.isfile(path):
        raise MeasureError(f'{path}: no such file')
    try:
        slope, period, resistance, ratio = (float(x) for x in open(path).read().split())
    except ValueError:
        raise MeasureError(f'{path}: expected slope, period, resistance and sharing ratio')
    if not (slope > 0 and period > 0 and resistance > 0 and 0 < ratio < 1):
        raise MeasureError(f'{path}: slope, period and resistance must be positive, the sharing ratio within 0 to 1')
    temperature = os.environ.get('SIGNOFF_TEMP')
    if temperature is None:
        raise MeasureError('SIGNOFF_TEMP is not set')
    low = 1 / (math.pi * math.exp(EULER_GAMMA) * period)

    # a decade below the band the decay node's density is the discharge resistor's thermal noise, seen
    # through the drawn core; lower down, an excess of 1/f shape adds to it at 85 C
    thermal = math.sqrt(4 * BOLTZMANN * (float(temperature) + 273.15) * resistance)
    plateau = min(range(len(frequency)), key=lambda k: abs(math.log(frequency[k] * 10 / low)))
    resistor_ratio = decay[plateau] / thermal
    if not 0.95 < resistor_ratio < 1.05:
        raise MeasureError(f'decay node density {decay[plateau]:.4g} V/rtHz at {frequency[plateau]:.4g} Hz '
                           f'against 4kTR {thermal:.4g} V/rtHz')

    # The arms swap roles each half period, so comparator noise enters the period as n(t) - n(t + T/2),
    # weighted 4 sin^2(pi f T/2): slow noise cancels like an offset. For 1/f noise that weight equals a
    # sharp lower band edge at 1/(pi e^gamma T), the clock frequency over 5.6, from which every part is integrated.
    # The decay node restarts from VDD each half period and loses about a sixth of its rms to that edge.
    # Node noise counts as far as the comparator passes it, by its gain relative to the lowest frequency.
    gain = [o / i for o, i in zip(output, referred)]
    passed = [(g / gain[0]) ** 2 for g in gain]
    decay_noise = math.sqrt(band_power(frequency, decay, low, passed))
    held = math.sqrt(band_power(frequency, reference, low, passed))
    comparator_noise = math.sqrt(band_power(frequency, output, low)) / gain[0]

    # the pair's precharge noise is frozen when its switches open and is shared in about the ratio a
    sampled = math.sqrt(ratio ** 2 * band_power(frequency, charged, frequency[0])
                        + (1 - ratio) ** 2 * band_power(frequency, reset, frequency[0]))
    reference_noise = math.sqrt(held ** 2 + sampled ** 2)

    crossing = math.sqrt(decay_noise ** 2 + reference_noise ** 2 + comparator_noise ** 2) / slope
    return [('decay_noise_uv', 1e6 * decay_noise), ('reference_noise_uv', 1e6 * reference_noise),
            ('reference_held_uv', 1e6 * held), ('reference_sampled_uv', 1e6 * sampled),
            ('comparator_noise_uv', 1e6 * comparator_noise), ('slope_mv_per_us', 1e-3 * slope),
            ('period_us', 1e6 * period), ('band_low_khz', 1e-3 * low), ('comparator_gain', gain[0]),
            ('resistor_noise_ratio', resistor_ratio), ('crossing_sigma_ns', 1e9 * crossing),
            ('period_jitter_pct', 100 * math.sqrt(2) * crossing / period)]


def command(name, main, *args):
    """Runs a bench script's main; a failed measure, a missing variable or a missing file ends it with 1."""
    try:
        main(*args)
    except (MeasureError, KeyError, OSError) as error:
        print(f'{name}: {error}', file=sys.stderr)
        sys.exit(1)

BENCHES = {'osc': osc, 'ramp': ramp, 'startup': startup, 'drift': drift, 'supply': supply, 'trim': trim, 'share': share,
           'delay': delay, 'delay_temp': delay_temp, 'reference': reference,
           'phases': phases, 'jitter': jitter, 'coarse': coarse, 'enable': enable}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f'usage: measure.py {"|".join(BENCHES)}', file=sys.stderr)
        return 2
    folder = os.environ.get('SIGNOFF_DIR', '.')
    try:
        figures = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f'measure {argv[1]}: {error}', file=sys.stderr)
        return 1
    for name, value in figures:
        print(f'{name} = {value:.6g}')
    return 0


if __name__ == '__main__':
    sys.exit(main(sys.argv))
