import os
import shutil
import subprocess
import sys

import pytest

from tracepi import bench

KIT = shutil.which("ngspice") and os.environ.get("PDK_ROOT") and os.environ.get("FLOW_HOME")


@pytest.mark.skipif(not KIT, reason="needs ngspice and the ASAP7 kit")
def test_three_points_both_modes_same_delays(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build").mkdir()
    r = bench.bench("build", 3)     # a relative build folder, as `make bench` gives
    a, b = r["a"], r["b"]
    assert len(r["job"]["points"]) == 3
    assert (a["sessions"], b["sessions"]) == (1, 3)     # the cache never answered
    worst, bad = bench.compare(a["results"], b["results"])
    assert bad == [] and worst <= bench.TOLERANCE
    assert all(x[e]["delay"] > 0 for x in a["results"] for e in ("rise", "fall"))
    assert not os.access("/usr/bin/time", os.X_OK) or a["peak_mib"] > 0
    assert list((tmp_path / "build").iterdir()) == []   # the temporary build folder is gone


def test_compare_flags_a_difference_over_the_limit():
    a = [{"rise": {"delay": 10e-12}, "fall": {"delay": 8e-12}}]
    b = [{"rise": {"delay": 10.02e-12}, "fall": {"delay": 8e-12}}]
    worst, bad = bench.compare(a, b)
    assert worst == pytest.approx(2e-3) and len(bad) == 1 and "rise" in bad[0]
    assert bench.compare(a, [{"error": "no output"}])[1] == ["point 0: no output"]


def test_missing_ngspice_fails(tmp_path):
    env = dict(os.environ, PATH=str(tmp_path))
    p = subprocess.run([sys.executable, "-m", "tracepi.bench", "--points", "3", "--build", str(tmp_path / "b")],
                       env=env, capture_output=True, text=True)
    assert p.returncode == 2
    assert "ngspice is not on PATH" in p.stderr
