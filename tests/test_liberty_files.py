"""Every committed Liberty sample is under the 50 KB budget and is read back by the project's reader;
no written table equals the kit's (architecture, sections 3 and 10)."""
from pathlib import Path

from tracepi import kit
from tracepi.liberty import header
from tracepi.sweep import MAX_BYTES

ROOT = Path(__file__).resolve().parents[1]
SAMPLES = sorted((ROOT / "lib" / "samples").rglob("*.lib"))


def test_samples_exist_and_are_small():
    assert SAMPLES, "no committed Liberty sample under lib/samples"
    for p in SAMPLES:
        assert p.stat().st_size < MAX_BYTES, p


def test_samples_read_back():
    for p in SAMPLES:
        h = header.read_header(p)
        t = h.templates[f"tracepi_{p.stem}_delay"]
        assert h.nom_voltage > 0 and len(t.indices) == 2 and all(len(i) == 7 for i in t.indices)


def test_no_sample_table_row_equals_the_kits():
    # compare every written table row with every row of the same cell in the kit's file, as text
    for p in SAMPLES:
        cell = p.stem
        flavour = cell.rsplit("_", 1)[1]
        kit_lib = header.find_kit_lib(kit.lib_dir(), flavour, "TT", cell)
        kit_text = header._read_text(kit_lib)
        start = kit_text.index(f"cell ({cell})")
        end = kit_text.find("\n  cell (", start + 1)
        kit_rows = {r.strip().strip('",\\ ') for r in kit_text[start:end].splitlines() if r.strip().startswith('"')}
        ours = {r.strip().strip('",\\ ') for r in p.read_text().splitlines() if r.strip().startswith('"')
                and "," in r}
        index_rows = {r for r in ours if r.startswith("0,")}
        assert not ((ours - index_rows) & kit_rows), p
