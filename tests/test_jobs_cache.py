"""The cache key of a session holds every value its measurement reads: the job's values, the deck,
its files, the ngspice version and the measuring code. Changing any one of them is a miss."""
import shutil
from pathlib import Path

import pytest

from tracepi import jobs, kit, spice

CASES = Path(__file__).parent / "cases"
VDD = 0.7
THR = dict(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5, slew_lower_rise=0.1,
           slew_upper_rise=0.9, slew_lower_fall=0.1, slew_upper_fall=0.9, derate=1.0)
LEVELS = [0.0, 0.1, 0.5, 0.9, 1.0]
LINEAR = {"levels": LEVELS, "tau": [f / 0.8 for f in LEVELS], "slew": 20e-12}


def spec(build):
    return dict(build=str(build), flavour="R", corner="TT", vdd=VDD, temp=25, thr=THR, cell="SWBUF_SYNTH",
                pin="A", out="Y", ports=["VSS", "VDD", "A", "Y"], inputs=["A"], states=[{}],
                senses=["positive_unate"], shape={"rise": LINEAR, "fall": LINEAR}, kv=1.0, load_scale=1e-15,
                static={"0": 4.9e-7, "1": 4.9e-7}, points=[{"state": 0, "slew": 20e-12, "load": 1e-15}])


CHANGES = {
    "static": lambda job: dict(job, static={k: 100 * v for k, v in job["static"].items()}),
    "senses": lambda job: dict(job, senses=["negative_unate"]),
    "states": lambda job: dict(job, states=[{"B": 1}]),
    "thr": lambda job: dict(job, thr=dict(THR, slew_lower_rise=0.4, slew_upper_rise=0.8)),
    "inputs": lambda job: dict(job, inputs=["A", "B"]),
    "points": lambda job: dict(job, points=[{"state": 0, "slew": 20e-12, "load": 2e-15}]),
    "new key": lambda job: dict(job, step_scale=2.0),
}


@pytest.fixture
def counted(monkeypatch, tmp_path):
    """_session with spice.run replaced by a counter; returns (run a job's session, list of runs)."""
    runs = []

    def run(folder, text, npoints, name="deck"):
        runs.append(name)
        return [spice.Point() for _ in range(npoints)], ""
    monkeypatch.setattr(jobs.spice, "run", run)
    include = tmp_path / "models.sp"
    include.write_text("* models\n")
    folder = tmp_path / "run"
    folder.mkdir()

    def session(job):
        return jobs._session(job, folder, "deck", "* one deck\n", [include], ["point 0"],
                             lambda k, point: {"value": 1.0})[0]
    return session, runs


def test_same_job_hits(counted, tmp_path):
    session, runs = counted
    assert session(spec(tmp_path))["cached"] is False
    assert session(spec(tmp_path))["cached"] is True
    assert len(runs) == 1


@pytest.mark.parametrize("change", CHANGES.values(), ids=CHANGES.keys())
def test_each_value_of_the_job_is_in_the_key(counted, tmp_path, change):
    session, runs = counted
    session(spec(tmp_path))
    assert session(change(spec(tmp_path)))["cached"] is False
    assert len(runs) == 2


def test_build_folder_is_not_in_the_key(counted, tmp_path):
    # two paths to one build folder share its cache
    session, runs = counted
    session(spec(tmp_path))
    assert session(spec(str(tmp_path) + "/."))["cached"] is True


def test_measuring_code_is_in_the_key(counted, tmp_path, monkeypatch):
    session, runs = counted
    session(spec(tmp_path))
    monkeypatch.setattr(jobs, "_CODE", jobs._CODE[::-1])
    assert session(spec(tmp_path))["cached"] is False


def test_measuring_code_holds_every_module_that_judges_or_measures():
    held = {Path(p).resolve() for p in jobs.MEASURING_CODE}
    for module in ("measure", "driver", "spice", "kit", "jobs"):
        assert (Path(jobs.__file__).parent / f"{module}.py").resolve() in held, module


def test_one_byte_of_spice_py_changes_the_code_digest(tmp_path):
    copies = []
    for path in jobs.MEASURING_CODE:
        copies.append(tmp_path / Path(path).name)
        shutil.copy(path, copies[-1])
    assert jobs.code_digest(copies) == jobs._CODE
    spice_copy = tmp_path / "spice.py"
    spice_copy.write_text(spice_copy.read_text().replace("FAILURE = re.compile(", "FAILURE = re.compile( "))
    assert jobs.code_digest(copies) != jobs._CODE


def test_job_that_is_not_json_fails(counted, tmp_path):
    session, _ = counted
    with pytest.raises(TypeError):
        session(dict(spec(tmp_path), netlist=Path("x.sp")))


def test_static_power_change_reruns_the_arc(tmp_path, monkeypatch):
    # The synthetic buffer of tests/cases/swbuf.sp in one build folder: the same job again is a hit;
    # with the states' static power 100 times larger it runs again, and 99 times the old static power
    # more is taken out of the energy over the rising edge's window.
    text = (CASES / "swbuf.sp").read_text()
    monkeypatch.setattr(jobs.kit, "cell_netlist", lambda flavour, cell, floor=None: text)
    first = jobs.arc_job(spec(tmp_path))[0]
    again = jobs.arc_job(spec(tmp_path))[0]
    larger = jobs.arc_job(CHANGES["static"](spec(tmp_path)))[0]
    assert "error" not in first and "error" not in larger, (first, larger)
    assert (first["cached"], again["cached"], larger["cached"]) == (False, True, False)
    assert again["rise"] == first["rise"]
    window = jobs._timing(spec(tmp_path), 20e-12, 1e-15, 1.0)["tstop"] - jobs.T0 * 0.5
    assert first["rise"]["energy"] - larger["rise"]["energy"] == pytest.approx(99 * 4.9e-7 * window, rel=1e-6, abs=0)
