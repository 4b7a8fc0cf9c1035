import filecmp
import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), '..')


def test_committed_schematics_are_the_generator_output(tmp_path):
    subprocess.run([sys.executable, os.path.join(ROOT, 'tools', 'draw_cells.py'), str(tmp_path)], check=True)
    drawn = sorted(os.listdir(tmp_path))
    committed = sorted(name for name in os.listdir(os.path.join(ROOT, 'xschem')) if name.endswith('.sch'))
    assert drawn == committed
    _, mismatch, errors = filecmp.cmpfiles(tmp_path, os.path.join(ROOT, 'xschem'), drawn, shallow=False)
    assert mismatch == [] and errors == []
