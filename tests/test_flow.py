import os
import shutil
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
CASES = os.path.join(HERE, 'cases')
sys.path.insert(0, os.path.join(HERE, '..', 'benches'))
import flow  # noqa: E402
from measure import MeasureError  # noqa: E402


def read(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_printed_slack():
    assert flow.printed(read('flow_timing.txt'), 'setup_slack_ns', 'slow') == 36.3198
    assert flow.printed(read('flow_timing.txt'), 'hold_slack_ns', 'slow') == 0.2172


def test_printed_missing_or_repeated_fails():
    with pytest.raises(MeasureError, match='0 lines'):
        flow.printed(read('flow_timing.txt'), 'antenna_violations', 'slow')
    with pytest.raises(MeasureError, match='2 lines'):
        flow.printed('hold_slack_ns = 1\nhold_slack_ns = 2\n', 'hold_slack_ns', 'fast')
    with pytest.raises(MeasureError, match='not a number'):
        flow.printed('hold_slack_ns = nan-ish\n', 'hold_slack_ns', 'fast')


def test_route_violations_counted():
    assert flow.route_violations(read('flow_route_drc.rpt')) == 2
    assert flow.route_violations('') == 0


def test_power_total_and_leakage():
    leakage, total = flow.power(read('flow_power.txt'), 'power')
    assert leakage == pytest.approx(3.98e-9)
    assert total == pytest.approx(8.12e-8)


def test_power_without_total_fails():
    text = ''.join(line for line in read('flow_power.txt').splitlines(True) if not line.startswith('Total'))
    with pytest.raises(MeasureError, match='0 Total lines'):
        flow.power(text, 'power')


def work_folder(tmp_path, slow_hold, fast_hold, antenna=0):
    timing = read('flow_timing.txt')
    (tmp_path / 'slow.log').write_text(timing.replace('hold_slack_ns = 0.2172', f'hold_slack_ns = {slow_hold}')
                                       + f'antenna_violations = {antenna}\n')
    (tmp_path / 'fast.log').write_text(timing.replace('hold_slack_ns = 0.2172', f'hold_slack_ns = {fast_hold}')
                                       .replace('setup_slack_ns = 36.3198', 'setup_slack_ns = 48.5')
                                       + 'antenna_violations = 0\n')
    shutil.copy(os.path.join(CASES, 'flow_power.txt'), tmp_path / 'power.log')
    return str(tmp_path)


def figures(text):
    return {line.split(' = ')[0]: float(line.split(' = ')[1]) for line in text.splitlines() if ' = ' in line}


@pytest.mark.parametrize('slow_hold, fast_hold', [(0.3, -0.05), (-0.05, 0.3)])
def test_main_takes_the_worse_hold_and_each_corner_setup(tmp_path, capsys, slow_hold, fast_hold):
    flow.main(work_folder(tmp_path, slow_hold, fast_hold), os.path.join(CASES, 'flow_route_drc.rpt'))
    found = figures(capsys.readouterr().out)
    assert found['hold_slack_ns'] == -0.05
    assert found['slack_slow_ns'] == 36.32
    assert found['slack_fast_ns'] == 48.5
    assert found['violations'] == 2
    assert found['logic_power_nw'] == pytest.approx(81.2)


def test_main_adds_antenna_violations(tmp_path, capsys):
    empty = tmp_path / 'empty.rpt'
    empty.write_text('')
    flow.main(work_folder(tmp_path, 0.2, 0.1, antenna=3), str(empty))
    assert figures(capsys.readouterr().out)['violations'] == 3


def test_main_without_drc_report_fails(tmp_path):
    with pytest.raises(MeasureError, match='missing'):
        flow.main(work_folder(tmp_path, 0.2, 0.1), str(tmp_path / 'no.rpt'))
