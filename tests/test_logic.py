import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, '..', 'benches'))
import logic  # noqa: E402
from measure import MeasureError  # noqa: E402

NAMES = ('failures', 'search_error_max_pct', 'search_time_max_ms')


def read(name):
    with open(os.path.join(HERE, 'cases', name)) as f:
        return f.read()


def test_figures_of_a_check_run():
    found = logic.figures(read('logic_check_output.txt'), NAMES)
    assert found == {'failures': 3, 'search_error_max_pct': 0.3456, 'search_time_max_ms': 62.8}


def test_figures_ignore_detail_lines_and_other_names():
    found = logic.figures('search x error_pct 5\nchecks = 7\nfailures = 0\n', ('failures',))
    assert found == {'failures': 0}


def test_figures_missing_name_fails():
    text = read('logic_check_output.txt').replace('failures = 3\n', '')
    with pytest.raises(MeasureError, match='no failures'):
        logic.figures(text, NAMES)


def test_figures_repeated_name_fails():
    with pytest.raises(MeasureError, match='twice'):
        logic.figures('failures = 0\nfailures = 2\n', ('failures',))


def test_figures_garbled_value_fails():
    with pytest.raises(MeasureError, match='not a number'):
        logic.figures('failures = 0x3\n', ('failures',))


def test_figures_empty_output_fails():
    with pytest.raises(MeasureError):
        logic.figures('', ('unknown_outputs',))


@pytest.mark.parametrize('value', [-1.0, 2.5])
def test_counted_rejects_what_is_no_count(value):
    with pytest.raises(MeasureError):
        logic.counted(value, 'failures')


def test_counted_keeps_a_count():
    assert logic.counted(12.0, 'unknown_outputs') == 12


def test_missing_parameter_file_fails():
    with pytest.raises(MeasureError, match='no parameter file'):
        logic.parameter_files(['tests/cases/no_such_model.txt'])
