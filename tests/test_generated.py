import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cells import netlists  # noqa: E402

TYPED_OUT = ("gm_in", "gm_q", "gm_cmfb", "trim_array", "drawn/gm_in", "drawn/gm_q", "drawn/trim_array")
COPIED = ("out_buffer",)


def test_typed_out_cells_match_their_generator(tmp_path):
    netlists.main(tmp_path)
    for name in TYPED_OUT + tuple(f"drawn/{name}" for name in COPIED):
        fresh = (tmp_path / f"{name}.spice").read_text()
        assert fresh == (ROOT / "cells" / f"{name}.spice").read_text(), f"{name}.spice is stale"


def test_every_typed_out_cell_says_where_it_comes_from(tmp_path):
    netlists.main(tmp_path)
    written = sorted(path.relative_to(tmp_path).with_suffix("").as_posix() for path in tmp_path.rglob("*.spice"))
    assert written == sorted(TYPED_OUT + tuple(f"drawn/{name}" for name in COPIED))
    for name in TYPED_OUT:
        assert (ROOT / "cells" / f"{name}.spice").read_text().startswith(netlists.GENERATED)
    for name in COPIED:
        first = (ROOT / "cells" / "drawn" / f"{name}.spice").read_text().splitlines()[0]
        assert first == netlists.COPIED.format(name=name)


def test_drawn_schematics_differ_only_by_their_wire_loads():
    for name in ("gm_in", "gm_q", "trim_array"):
        plain = (ROOT / "cells" / f"{name}.spice").read_text().splitlines()
        drawn = (ROOT / "cells" / "drawn" / f"{name}.spice").read_text().splitlines()
        loads = plain.index("* WIRE LOADS")
        assert all(line.startswith("cw_") for line in plain[loads + 1:-1])
        assert plain[:loads - 1] + plain[-1:] == drawn


def test_a_copied_cell_loses_only_its_wire_loads():
    for name in COPIED:
        plain = (ROOT / "cells" / f"{name}.spice").read_text().splitlines()
        drawn = (ROOT / "cells" / "drawn" / f"{name}.spice").read_text().splitlines()
        loads = plain.index("* WIRE LOADS")
        assert all(line.startswith("cw_") for line in plain[loads + 1:-1])
        assert plain[:loads - 1] + plain[-1:] == drawn[1:]


def test_a_wire_load_section_with_a_device_is_refused(tmp_path):
    text = (ROOT / "cells" / "out_buffer.spice").read_text()
    (tmp_path / "out_buffer.spice").write_text(text.replace("cw_out out vss 10f", "xmw out en vss vss nfet"))
    with pytest.raises(ValueError, match="more than capacitors"):
        netlists.without_wire_loads("out_buffer", tmp_path)
