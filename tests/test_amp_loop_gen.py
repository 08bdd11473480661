# ------------------------------------------------------------------------------------------
# test_amp_loop_gen.py: the amp_loop schematic matches its generator
# ------------------------------------------------------------------------------------------
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_committed_schematic_is_the_generators(tmp_path):
    out = tmp_path / "amp_loop.sch"
    subprocess.run([sys.executable, os.path.join(ROOT, "cells", "amp_loop_gen.py"), str(out)],
                   check=True, capture_output=True)
    with open(os.path.join(ROOT, "cells", "amp_loop.sch")) as f:
        assert out.read_text() == f.read()
