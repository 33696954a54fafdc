import os

import pytest

from tracepi import cache
from tracepi.cache import Cache

VERSION = "******    ngspice-42 : Circuit level simulation program"
DECK = ".include models.sp\nX1 a y vdd 0 INVx1\n.tran 1p 1n\n.end\n"
VALUE = {"delay": [1.5e-11, 2.25e-11], "cell": "INVx1_ASAP7_75t_R", "ok": True}


@pytest.fixture
def models(tmp_path):
    path = tmp_path / "models.sp"
    path.write_text(".model nmos nmos level=72\n")
    return path


def files(tmp_path):
    return sorted(str(p.relative_to(tmp_path)) for p in tmp_path.rglob("*") if p.is_file())


def test_same_inputs_hit(tmp_path, models):
    store = Cache(tmp_path / "c")
    k = cache.key(DECK, [models], VERSION)
    store.put(k, VALUE)
    assert store.get(cache.key(DECK, [models], VERSION)) == VALUE
    assert (tmp_path / "c" / k[:2] / f"{k}.json").is_file()


def test_changed_deck_text_misses(tmp_path, models):
    store = Cache(tmp_path / "c")
    store.put(cache.key(DECK, [models], VERSION), VALUE)
    assert store.get(cache.key(DECK.replace("1n", "2n"), [models], VERSION)) is None


def test_changed_included_file_misses(tmp_path, models):
    store = Cache(tmp_path / "c")
    store.put(cache.key(DECK, [models], VERSION), VALUE)
    models.write_text(".model nmos nmos level=54\n")
    assert store.get(cache.key(DECK, [models], VERSION)) is None


def test_changed_version_misses(tmp_path, models):
    store = Cache(tmp_path / "c")
    store.put(cache.key(DECK, [models], VERSION), VALUE)
    assert store.get(cache.key(DECK, [models], VERSION.replace("42", "43"))) is None


def test_file_boundaries_are_part_of_the_key(tmp_path):
    (tmp_path / "a").write_bytes(b"ab")
    (tmp_path / "b").write_bytes(b"c")
    (tmp_path / "c").write_bytes(b"a")
    (tmp_path / "d").write_bytes(b"bc")
    split_late = cache.key(DECK, [tmp_path / "a", tmp_path / "b"], VERSION)
    split_early = cache.key(DECK, [tmp_path / "c", tmp_path / "d"], VERSION)
    assert split_late != split_early


def test_missing_included_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="nowhere.sp"):
        cache.key(DECK, [tmp_path / "nowhere.sp"], VERSION)


@pytest.mark.parametrize(
    "garble",
    [
        lambda text, k: text[: len(text) // 2],                   # truncated
        lambda text, k: text.replace(k, k[:-1] + ("0" if k[-1] != "0" else "1")),
    ],
    ids=["truncated", "wrong-stored-key"],
)
def test_corrupted_entry_is_a_miss_and_put_rewrites_it(tmp_path, models, garble):
    store = Cache(tmp_path / "c")
    k = cache.key(DECK, [models], VERSION)
    store.put(k, VALUE)
    entry = tmp_path / "c" / k[:2] / f"{k}.json"
    entry.write_text(garble(entry.read_text(), k))
    assert store.get(k) is None
    store.put(k, VALUE)
    assert store.get(k) == VALUE


def test_put_leaves_no_temp_files(tmp_path, models):
    store = Cache(tmp_path / "c")
    k = cache.key(DECK, [models], VERSION)
    store.put(k, VALUE)
    store.put(k, {"delay": [3e-11]})
    assert files(tmp_path / "c") == [f"{k[:2]}/{k}.json"]


def test_interrupted_put_keeps_old_entry_and_no_temp(tmp_path, models, monkeypatch):
    store = Cache(tmp_path / "c")
    k = cache.key(DECK, [models], VERSION)
    store.put(k, VALUE)

    def interrupted(src, dst):
        raise KeyboardInterrupt

    monkeypatch.setattr(cache.os, "replace", interrupted)
    with pytest.raises(KeyboardInterrupt):
        store.put(k, {"delay": [3e-11]})
    monkeypatch.undo()
    assert store.get(k) == VALUE
    assert files(tmp_path / "c") == [f"{k[:2]}/{k}.json"]


def test_value_that_is_not_plain_json_fails(tmp_path, models):
    store = Cache(tmp_path / "c")
    k = cache.key(DECK, [models], VERSION)
    with pytest.raises(ValueError):
        store.put(k, {"delay": float("nan")})
    with pytest.raises(ValueError):
        store.put(k, {1: 2.0})
    assert store.get(k) is None
