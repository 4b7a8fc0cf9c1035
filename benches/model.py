import heapq
import itertools
import math
import os
import re
import subprocess
import threading

import measure
from measure import LEVELS, MeasureError, crossings, decay_fit, load

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(BENCHES, '..'))
MODEL = os.path.join(ROOT, 'build', 'model', 'flaro_model')

# the loop bench holds each half this long past its crossing, longer than any loop delay
MARGIN = 3e-6
LOOP_CODES = [8] * 5
# two pairs of halves to settle, then every code
COMPARATOR_CODES = [8, 8] + list(range(16))
START = 20e-6
STEP = 100e-9
# gap between phases in the first pass, near the toggle's
GAP = 10e-9
# simulations at once: the chain of core, loop and core again takes about half the bench's work
JOBS = 2
# whole-circuit runs at coarse codes 0000 and 1111; code 0000 runs longer, since its period is up to
# 55 us with fast transistors at 85 C and high passives
WHOLE = {0: 320e-6, 15: 160e-6}
# each phase of the coarse core runs lasts the first pass's time to the lowest fit level at code 1000,
# scaled by 1 + 0.05·(8 - k) with a tenth to spare, and 1 us more
COARSE_SPARE = 1.1


def deck(template, header, netlist, replace=None):
    """A bench deck made runnable on its own: the sign-off header and netlist in, the cell
    netlists of the schematic benches out, includes beside the bench made absolute."""
    with open(os.path.join(BENCHES, template)) as f:
        lines = f.read().splitlines()
    result = [lines[0], f'.include {header}', f'.include {netlist}']
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == '.include':
            name = words[1].strip('"')
            if name.startswith('../build/'):
                continue
            local = os.path.normpath(os.path.join(BENCHES, name))
            if os.path.isfile(local):
                line = f'.include {local}'
        result.append(line)
    text = '\n'.join(result) + '\n'
    for key, value in (replace or {}).items():
        text = text.replace(f'@{key}@', value)
    if re.search(r'@\w+@', text):
        raise MeasureError(f'{template}: a placeholder is left')
    return text


def simulate(folder, name, text, started=None):
    path = os.path.join(folder, f'{name}.sp')
    with open(path, 'w') as f:
        f.write(text)
    with open(os.path.join(folder, f'{name}.log'), 'w') as log:
        process = subprocess.Popen(['ngspice', '-b', path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        if started is not None:
            started(process)
        status = process.wait()
    if status != 0:
        raise MeasureError(f'{name}: ngspice exited with {status}')
    with open(os.path.join(folder, f'{name}.log')) as f:
        return f.read()


class Done:
    def __init__(self):
        self.event = threading.Event()
        self.log = None
        self.error = None

    def result(self):
        self.event.wait()
        if self.error is not None:
            raise self.error
        return self.log


class Simulations:
    """Runs the bench's simulations, JOBS at a time, lowest priority number first and in the order given
    within one priority. Leaving it stops every simulation still running or waiting."""

    def __init__(self, folder):
        self.folder = folder
        self.waiting = []
        self.order = itertools.count()
        self.running = set()
        self.lock = threading.Condition()
        self.closed = False
        self.workers = [threading.Thread(target=self.work, daemon=True) for _ in range(JOBS)]
        for worker in self.workers:
            worker.start()

    def submit(self, name, text, priority):
        done = Done()
        with self.lock:
            heapq.heappush(self.waiting, (priority, next(self.order), name, text, done))
            self.lock.notify()
        return done

    def work(self):
        while True:
            with self.lock:
                while not self.waiting and not self.closed:
                    self.lock.wait()
                if self.closed:
                    return
                _, _, name, text, done = heapq.heappop(self.waiting)
            try:
                done.log = simulate(self.folder, name, text, self.started)
            except Exception as error:
                done.error = error
            done.event.set()

    def started(self, process):
        with self.lock:
            self.running.add(process)
            if self.closed:
                process.kill()

    def __enter__(self):
        return self

    def __exit__(self, *error):
        with self.lock:
            self.closed = True
            self.lock.notify_all()
            for process in self.running:
                if process.poll() is None:
                    process.kill()
        for worker in self.workers:
            worker.join()
        return False


def wait(runs):
    return [run.result() for run in runs]


def after(edges, start, sense):
    for t, other in edges:
        if t > start and other == sense:
            return t
    raise MeasureError(f'no {"rising" if sense > 0 else "falling"} edge after {start:.4g} s')


def value_at(time, value, t):
    for k in range(1, len(time)):
        if time[k] >= t:
            span = time[k] - time[k - 1]
            return value[k - 1] + (value[k] - value[k - 1]) * (t - time[k - 1]) / span if span > 0 else value[k]
    raise MeasureError(f'{t:.4g} s lies past the end of the waveform')


def decay_time(tau, leak, start, supply, level):
    return start + tau * math.log((supply - leak) / (level - leak))


def arm_decay(time, own, other, phase, supply, shape):
    """One arm's decay in a core waveform: its time from release to the crossing, the other arm's
    level there and, when shape is set, the fit of the decay through the three levels."""
    release = after(crossings(time, phase, 0.5 * supply), time[0], 1)
    # the output leaves the shared level at release and can dip through a level before it rises
    top = after(crossings(time, own, 0.45 * supply), release, 1)
    # both outputs settle after release before the decay comes down through 0.4 of the supply,
    # above the shared level of every code
    settled = after(crossings(time, own, 0.4 * supply), top, -1)
    gap = [a - b for a, b in zip(own, other)]
    crossing = after(crossings(time, gap, 0.0), settled, -1)
    reference = value_at(time, other, crossing) / supply
    if not 0 < reference < 1:
        raise MeasureError(f'reference level {reference:.4g} of the supply')
    fit = None
    if shape:
        times = [after(crossings(time, own, level * supply), top, -1) - release for level in LEVELS]
        fit = decay_fit(times, [level * supply for level in LEVELS], supply)
    return reference, crossing - release, fit


def core_run(code, first, second, gaps, name):
    """Parameters and control lines that run the core bench at one code, with its decay phases and
    the gaps between them."""
    release = 2.2e-6 + first + second + gaps[0] + gaps[1]
    stop = release + first + second + gaps[0] + 0.2e-6
    return {'parameters': f'.param code={code} edge=2n ha={first:.6e} hb={second:.6e} ga={gaps[0]:.6e} gb={gaps[1]:.6e}',
            'runs': f'tran 10n {stop:.6e} {release - 2e-6:.6e}\nwrdata {name}_{code} v(voa) v(vob) v(ph1) v(ph2) v(vdd)'}


def run_core(runs, header, netlist, halves, gaps, name):
    return [runs.submit(f'{name}_{code}', deck('model_core.sp', header, netlist, core_run(code, first, second, gaps, name)), 0)
            for code, (first, second) in enumerate(halves)]


def coarse_run(code, half):
    """Parameters and control lines that run the coarse core bench at one coarse code with phases half long."""
    stop = 2.2e-6 + 4 * half + 0.8e-6
    return {'parameters': f'.param half={half:.6e}',
            'runs': f'alterparam coarse={code}\nreset\ntran 10n {stop:.6e}\n'
                    f'wrdata coarse_core_{code}.txt v(voa) v(vob) v(ph1) v(ph2) v(vdd)'}


def coarse_halves(core):
    """Phase length of the coarse core runs at each coarse code, from the decay of the slower arm at code 1000."""
    supply = core['vdd']
    lowest = max(decay_time(core[f'tau_{arm}'], core[f'leak_{arm}'], core[f'start_{arm}'], supply, LEVELS[-1] * supply)
                 for arm in 'ab')
    return [COARSE_SPARE * (1 + 0.05 * (8 - code)) * lowest + 1e-6 for code in range(16)]


def core_parameters(folder, name='core', leak=None):
    """Each arm's decay from the core at all 16 codes. The asymptote comes from the shape of each
    decay, unless given; tau and the start come from the 16 crossing times against the other arm's
    shared level, since the comparator's input load near each crossing moves the decay by a few
    nanoseconds."""
    rows = {'a': [], 'b': []}
    for code in range(16):
        time, voa, vob, ph1, ph2, vdd = load(os.path.join(folder, f'{name}_{code}'), 5)
        supply = vdd[-1]
        rows['a'].append(arm_decay(time, voa, vob, ph1, supply, leak is None))
        rows['b'].append(arm_decay(time, vob, voa, ph2, supply, leak is None))
    result = {'vdd': supply}
    for arm, other in (('a', 'b'), ('b', 'a')):
        asymptote = sum(row[2][1] for row in rows[arm]) / 16 if leak is None else leak[arm]
        # the decaying arm crosses the other arm's shared level
        result[f'ratio_{other}'] = [row[0] for row in rows[arm]]
        result[f'decay_{arm}'] = [row[1] for row in rows[arm]]
        tau, start = regression([math.log((supply - asymptote) / (row[0] * supply - asymptote)) for row in rows[arm]],
                                result[f'decay_{arm}'])
        if not tau > 0:
            raise MeasureError(f'arm {arm}: the decay times do not fall with the shared level')
        result.update({f'tau_{arm}': tau, f'leak_{arm}': asymptote, f'start_{arm}': start})
    return result


def regression(x, y):
    """Slope and intercept of the least-squares line through the points."""
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    spread = sum((a - mean_x) ** 2 for a in x)
    if spread <= 0:
        raise MeasureError('a regression over a single point')
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / spread
    return slope, mean_y - slope * mean_x


def fit_error(core):
    """Largest difference between each measured decay time and the fit's, over both arms and all codes."""
    worst = 0.0
    for arm, other in (('a', 'b'), ('b', 'a')):
        for code in range(16):
            level = core[f'ratio_{other}'][code] * core['vdd']
            fitted = decay_time(core[f'tau_{arm}'], core[f'leak_{arm}'], core[f'start_{arm}'], core['vdd'], level)
            worst = max(worst, abs(fitted - core[f'decay_{arm}'][code]))
    return worst


def offset(folder):
    swept, positive, negative, output, supply = load(os.path.join(folder, 'offset.txt'), 4)
    edges = crossings(swept, output, 0.5 * supply[-1])
    if len(edges) != 1:
        raise MeasureError(f'offset.txt: the comparator output crosses mid-supply {len(edges)} times')
    trip = edges[0][0]
    return value_at(swept, positive, trip) - value_at(swept, negative, trip)


def input_waveforms(core, codes, supply):
    """Piecewise-linear comparator inputs: arm a decays first, then the arms take turns, each half
    with the crossing level of its code, and swap MARGIN after each crossing. Returns the two point
    lists and the stop time."""
    points = {'a': [(0.0, 0.0), (10e-6, core['ratio_a'][codes[0]] * supply)],
              'b': [(0.0, 0.0), (10e-6, 0.1 * supply)]}
    t = START
    for half in range(2 * len(codes)):
        code = codes[half // 2]
        arm, other = ('a', 'b') if half % 2 == 0 else ('b', 'a')
        level = core[f'ratio_{other}'][code] * supply
        tau, leak, start = core[f'tau_{arm}'], core[f'leak_{arm}'], core[f'start_{arm}']
        length = decay_time(tau, leak, start, supply, level) + MARGIN
        points[other].append((t, points[other][-1][1]))
        points[other].append((t + 20e-9, level))
        points[arm].append((t, points[arm][-1][1]))
        points[arm].append((t + 20e-9, supply))
        step = t + 20e-9 + max(start, 0.0)
        while step < t + length:
            step += STEP
            points[arm].append((step, leak + (supply - leak) * math.exp(-(step - t - start) / tau)))
        t += length
    for arm in points:
        points[arm].append((t + 1e-6, points[arm][-1][1]))
    return points, t + 1e-6


def pwl(name, node, points):
    lines = [f'{name} {node} 0 pwl(']
    lines += [f'+ {t:.9e} {v:.6f}' for t, v in points]
    lines.append('+ )')
    return '\n'.join(lines) + '\n'


def falling_slope(time, value, t, what):
    """Rate of fall of a decaying input over 0.2 us around its crossing."""
    slope = (value_at(time, value, t - 100e-9) - value_at(time, value, t + 100e-9)) / 200e-9
    if slope <= 0:
        raise MeasureError(f'{what} rises through its crossing')
    return slope


def write_inputs(folder, points, name):
    with open(os.path.join(folder, name), 'w') as f:
        f.write(pwl('vsrca', 'srca', points['a']) + pwl('vsrcb', 'srcb', points['b']))


def loop_delays(folder):
    """Time from each arm's last crossing to the other arm's release, the slope at the crossing, and
    the gap from the arm's own phase falling to that release."""
    time, voa, vob, ph1, ph2, vdd = load(os.path.join(folder, 'loop.txt'), 5)
    supply = vdd[-1]
    gap = [a - b for a, b in zip(voa, vob)]
    edges = crossings(time, gap, 0.0)
    phases = {'a': crossings(time, ph1, 0.5 * supply), 'b': crossings(time, ph2, 0.5 * supply)}
    result = {}
    for arm, sense, own, released in (('a', -1, voa, 'b'), ('b', 1, vob, 'a')):
        found = None
        for t, other in edges:
            if other != sense:
                continue
            later = [u for u, rise in phases[released] if u > t and rise > 0]
            if later and later[0] - t < MARGIN:
                ends = [u for u, rise in phases[arm] if t < u <= later[0] and rise < 0]
                if ends:
                    found = (t, later[0] - t, later[0] - ends[-1])
        if found is None:
            raise MeasureError(f'loop.txt: no crossing of arm {arm} is followed by its phase ending and a release within {MARGIN:.3g} s')
        t, delay, between = found
        slope = falling_slope(time, own, t, f'loop.txt: arm {arm}')
        result[arm] = (delay, slope, between)
    return result


def comparator_delays(folder, codes):
    """Delay from each crossing to the Schmitt trigger's decision, with the slope at the crossing,
    for each arm and code of the sequence."""
    time, voa, vob, decision, vdd = load(os.path.join(folder, 'comparator.txt'), 4)
    supply = vdd[-1]
    gap = [a - b for a, b in zip(voa, vob)]
    edges = crossings(time, gap, 0.0)
    decisions = crossings(time, decision, 0.5 * supply)
    result = {'a': {}, 'b': {}}
    for arm, sense, own in (('a', -1, voa), ('b', 1, vob)):
        found = [t for t, other in edges if other == sense]
        if len(found) != len(codes):
            raise MeasureError(f'comparator.txt: {len(found)} crossings of arm {arm}, expected {len(codes)}')
        for t, code in zip(found, codes):
            later = [u for u, other in decisions if u > t and other == -sense]
            if not later or later[0] - t > MARGIN:
                raise MeasureError(f'comparator.txt: no decision follows the crossing of arm {arm} at {t:.4g} s')
            slope = falling_slope(time, own, t, f'comparator.txt: arm {arm}')
            result[arm][code] = (later[0] - t, slope)
    return result


def model_periods(text, kind='code'):
    """The model's 16 periods at the fine codes (kind code) or the coarse codes (kind coarse)."""
    periods = {}
    done = False
    for line in text.splitlines():
        words = line.split()
        if words == ['model', 'done']:
            done = True
        elif words and words[0] == kind:
            if len(words) != 8 or words[2::2] != ['period_s', 'high_s', 'low_s']:
                raise MeasureError(f'model output: unreadable line {line!r}')
            try:
                code, period = int(words[1]), float(words[3])
            except ValueError:
                raise MeasureError(f'model output: unreadable line {line!r}')
            if not (0 <= code < 16 and math.isfinite(period) and period > 0) or code in periods:
                raise MeasureError(f'model output: bad line {line!r}')
            periods[code] = period
    if not done or sorted(periods) != list(range(16)):
        names = 'codes' if kind == 'code' else 'coarse codes'
        raise MeasureError(f'model output: {len(periods)} {names}, done {done}')
    return [periods[code] for code in range(16)]


def trim_step(periods):
    """Largest frequency step between adjacent codes, in %."""
    return max(100 * abs(low / high - 1) for low, high in zip(periods, periods[1:]))


def parameter_file(values):
    lines = []
    for key in ('vdd', 'tau_a', 'tau_b', 'leak_a', 'leak_b', 'start_a', 'start_b', 'offset', 'stall'):
        lines.append(f'{key} {values[key]:.9e}')
    for key in ('loop_a', 'loop_b', 'ratio_a', 'ratio_b', 'tx', 'coarse_tau_a', 'coarse_tau_b', 'coarse_tx'):
        if len(values[key]) != 16:
            raise MeasureError(f'{key}: {len(values[key])} values')
        lines.append(key + ' ' + ' '.join(f'{v:.9e}' for v in values[key]))
    return '\n'.join(lines) + '\n'


def main():
    folder = os.environ['SIGNOFF_DIR']
    header, netlist = os.environ['SIGNOFF_HEADER'], os.environ['SIGNOFF_NETLIST']
    code = 8
    with Simulations(folder) as runs:
        # the delay stage and the first pass come first, since the rest of the chain waits on them;
        # the whole-circuit runs, the timer and the coarse core fill the other slot
        delay = runs.submit('delay', deck('model_delay.sp', header, netlist), 0)
        first_pass = run_core(runs, header, netlist, [(25e-6, 25e-6)] * 16, (GAP, GAP), 'long')
        whole = [runs.submit(f'coarse_{coarse:04b}', deck('coarse.sp', header, netlist,
                             {'coarse': str(coarse), 'name': f'{coarse:04b}', 'stop': f'{stop:.6e}'}), 1)
                 for coarse, stop in WHOLE.items()]
        osc = runs.submit('osc', deck('osc.sp', header, netlist), 1)
        coarse_delay = runs.submit('coarse_delay', deck('model_coarse_delay.sp', header, netlist), 1)
        timer = runs.submit('timer', deck('timer.sp', header, netlist), 1)

        # first pass with long phases, for the decay times and the loop bench's inputs
        wait(first_pass)
        first = core_parameters(folder, 'long')
        supply = first['vdd']
        coarse_core = [runs.submit(f'coarse_core_{coarse}', deck('coarse_core.sp', header, netlist, coarse_run(coarse, half)), 1)
                       for coarse, half in enumerate(coarse_halves(first))]

        offset_run = runs.submit('offset', deck('model_offset.sp', header, netlist, {'ratio': f'{first["ratio_b"][code]:.6f}'}), 0)
        points, stop = input_waveforms(first, LOOP_CODES, supply)
        write_inputs(folder, points, 'loop_inputs.inc')
        loop_run = runs.submit('loop', deck('model_loop.sp', header, netlist, {'stop': f'{stop:.6e}', 'inputs': 'loop_inputs.inc'}), 0)
        points, stop = input_waveforms(first, COMPARATOR_CODES, supply)
        write_inputs(folder, points, 'comparator_inputs.inc')
        comparator_run = runs.submit('comparator', deck('model_comparator.sp', header, netlist,
                                                        {'stop': f'{stop:.6e}', 'inputs': 'comparator_inputs.inc'}), 0)

        wait([offset_run, loop_run, comparator_run, delay])
        comparator_offset = offset(folder)
        loops = loop_delays(folder)
        comparator = comparator_delays(folder, COMPARATOR_CODES)
        tx = measure.delay_codes(folder)[0]

        # the comparator's own delay at each code, with its offset taken out, on top of the loop at the default code
        own = {arm: [comparator[arm][k][0] + sign * comparator_offset / comparator[arm][k][1] for k in range(16)]
               for arm, sign in (('a', 1), ('b', -1))}
        loop = {arm: [loops[arm][0] + sign * comparator_offset / loops[arm][1] - tx[code] + own[arm][k] - own[arm][code]
                      for k in range(16)] for arm, sign in (('a', 1), ('b', -1))}

        # second pass: each decay phase ends where the loop would end it and the next begins after the
        # toggle's gap, so that each output node comes to its shared level from the level and after the
        # time at which it does in the loop; a fifth of its voltage there reaches the shared level
        gaps = (loops['a'][2], loops['b'][2])
        halves = [(first['decay_a'][k] + loop['a'][k] + tx[k] - gaps[0], first['decay_b'][k] + loop['b'][k] + tx[k] - gaps[1])
                  for k in range(16)]
        wait(run_core(runs, header, netlist, halves, gaps, 'core'))
        core = core_parameters(folder, 'core', {'a': first['leak_a'], 'b': first['leak_b']})

        log = timer.result()
        stall = [float(line.split('=')[1]) for line in log.splitlines() if line.startswith('swap_us =')]
        if len(stall) != 1 or not stall[0] > 0:
            raise MeasureError('timer: no forced swap')

        wait([osc, coarse_delay] + whole + coarse_core)

    period = 1e-3 / dict(measure.osc(folder))['freq_khz']
    coarse_tx = measure.coarse_delays(folder)
    shapes = measure.coarse_core(folder)
    coarse_figures = measure.coarse(folder, 1e-3 / period, shapes)
    whole_periods = [1e-3 / measure.frequency(os.path.join(folder, f'coarse_{coarse:04b}.txt')) for coarse in WHOLE]

    values = dict(core, offset=comparator_offset, tx=tx, stall=1e-6 * stall[0], loop_a=loop['a'], loop_b=loop['b'],
                  coarse_tau_a=shapes['tau_a'], coarse_tau_b=shapes['tau_b'], coarse_tx=coarse_tx)
    path = os.path.join(folder, 'model_parameters.txt')
    with open(path, 'w') as f:
        f.write(parameter_file(values))
    if not os.path.isfile(MODEL):
        raise MeasureError(f'{MODEL}: not built (make model)')
    run = subprocess.run([MODEL, f'+params={path}'], capture_output=True, text=True)
    with open(os.path.join(folder, 'model_codes.txt'), 'w') as f:
        f.write(run.stdout)
    if run.returncode != 0:
        raise MeasureError(f'model exited with {run.returncode}: {run.stderr.strip()}')
    periods = model_periods(run.stdout)
    coarse_periods = model_periods(run.stdout, 'coarse')

    figures = [('tau_a_us', 1e6 * values['tau_a']), ('tau_b_us', 1e6 * values['tau_b']),
               ('leak_a_mv', 1e3 * values['leak_a']), ('leak_b_mv', 1e3 * values['leak_b']),
               ('start_a_ns', 1e9 * values['start_a']), ('start_b_ns', 1e9 * values['start_b']),
               ('fit_error_ns', 1e9 * fit_error(core)),
               ('ratio_a_default', values['ratio_a'][code]), ('ratio_b_default', values['ratio_b'][code]),
               ('offset_mv', 1e3 * comparator_offset),
               ('slope_mv_per_us', 1e-3 * 0.5 * (loops['a'][1] + loops['b'][1])),
               ('loop_a_ns', 1e9 * loop['a'][code]), ('loop_b_ns', 1e9 * loop['b'][code]),
               ('gap_a_ns', 1e9 * gaps[0]), ('gap_b_ns', 1e9 * gaps[1]), ('tx_default_us', 1e6 * tx[code]), ('stall_us', stall[0]),
               ('circuit_period_us', 1e6 * period), ('model_period_us', 1e6 * periods[code]),
               ('error_pct', 100 * (periods[code] / period - 1)), ('trim_step_pct', trim_step(periods))]
    figures += coarse_figures
    figures += [('tx_0000_us', 1e6 * coarse_tx[0]), ('tx_1111_us', 1e6 * coarse_tx[15])]
    for coarse, circuit in zip(WHOLE, whole_periods):
        figures += [(f'circuit_{coarse:04b}_us', 1e6 * circuit), (f'model_{coarse:04b}_us', 1e6 * coarse_periods[coarse]),
                    (f'error_{coarse:04b}_pct', 100 * (coarse_periods[coarse] / circuit - 1))]
    for name, value in figures:
        print(f'{name} = {value:.6g}')


if __name__ == '__main__':
    measure.command('model', main)
