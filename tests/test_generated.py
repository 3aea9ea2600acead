import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cells import netlists  # noqa: E402

TYPED_OUT = ("gm_in", "gm_q", "gm_cmfb", "trim_array")


def test_typed_out_cells_match_their_generator(tmp_path):
    netlists.main(tmp_path)
    for name in TYPED_OUT:
        fresh = (tmp_path / f"{name}.spice").read_text()
        assert fresh == (ROOT / "cells" / f"{name}.spice").read_text(), f"{name}.spice is stale"


def test_every_typed_out_cell_says_where_it_comes_from(tmp_path):
    netlists.main(tmp_path)
    written = sorted(path.stem for path in tmp_path.glob("*.spice"))
    assert written == sorted(TYPED_OUT)
    for name in TYPED_OUT:
        assert (ROOT / "cells" / f"{name}.spice").read_text().startswith(netlists.GENERATED)
