"""OpenSTA reads every library CI writes with no warning: a missing or broken library fails."""
from pathlib import Path

import pytest

from tracepi.paths import readcheck, timing
from tracepi.paths.mapping import PathsError

CASES = Path(__file__).parent / "cases"


def test_a_clean_library_is_read(tmp_path):
    assert timing.read_liberty_check(CASES / "sta_cells.lib", tmp_path).is_file()


def test_a_library_cut_short_fails_naming_it(tmp_path):
    broken = tmp_path / "cut.lib"
    text = (CASES / "sta_cells.lib").read_text()
    broken.write_text(text[: len(text) // 2])
    with pytest.raises(PathsError, match="cut.lib"):
        timing.read_liberty_check(broken, tmp_path / "logs")


def test_a_missing_library_fails(tmp_path):
    with pytest.raises(PathsError, match="nothing.lib: library not found"):
        timing.read_liberty_check(tmp_path / "nothing.lib", tmp_path)


def test_the_command_fails_on_one_bad_library_of_several(tmp_path, capsys):
    assert readcheck.main([str(tmp_path), str(CASES / "sta_cells.lib"), str(tmp_path / "nothing.lib")]) == 1
    assert "nothing.lib" in capsys.readouterr().err
    assert readcheck.main([str(tmp_path)]) == 2
