import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from cells import netlists  # noqa: E402

TYPED_OUT = ("gm_in", "gm_q", "gm_cmfb", "trim_array")
COPIES = ("drawn/bias_gen", "drawn/out_buffer", "drawn/vcm_gen")
LEVELS = ("squelch_core", "biquad")


def test_typed_out_cells_match_their_generator(tmp_path):
    netlists.main(tmp_path)
    for name in TYPED_OUT + COPIES:
        fresh = (tmp_path / f"{name}.spice").read_text()
        assert fresh == (ROOT / "cells" / f"{name}.spice").read_text(), f"{name}.spice is stale"


def test_every_typed_out_cell_says_where_it_comes_from(tmp_path):
    netlists.main(tmp_path)
    written = sorted(path.relative_to(tmp_path).with_suffix("").as_posix() for path in tmp_path.rglob("*.spice"))
    assert written == sorted(TYPED_OUT + COPIES + ("drawn/squelch_core",))
    for name in TYPED_OUT:
        assert (ROOT / "cells" / f"{name}.spice").read_text().startswith(netlists.GENERATED)
    for name in COPIES:
        source = name.split("/")[-1]
        first = (ROOT / "cells" / f"{name}.spice").read_text().splitlines()[0]
        assert first == netlists.COPIED.format(name=source)


@pytest.mark.parametrize("name", ["bias_gen", "out_buffer", "vcm_gen"])
def test_copied_schematic_is_its_cell_without_the_wire_loads(name):
    plain = (ROOT / "cells" / f"{name}.spice").read_text().splitlines()
    drawn = (ROOT / "cells" / "drawn" / f"{name}.spice").read_text().splitlines()
    loads = plain.index("* WIRE LOADS")
    assert all(line.startswith("cw_") for line in plain[loads + 1:-1])
    assert drawn[1:] == plain[:loads - 1] + plain[-1:]


def test_copied_levels_are_the_macro_and_biquad_without_the_wire_loads():
    drawn = (ROOT / "cells" / "drawn" / "squelch_core.spice").read_text().splitlines()
    assert drawn[0] == netlists.COPIED_LEVELS
    expected = []
    for name in LEVELS:
        plain = (ROOT / "spice" / f"{name}.spice").read_text().splitlines()
        loads = plain.index("* WIRE LOADS")
        assert all(line.startswith(("cw_", "*")) for line in plain[loads + 1:-1])
        expected += plain[:loads - 1] + plain[-1:] + [""]
    assert drawn[1:] == expected[:-1]
    assert not any(line.startswith("cw_") for line in drawn)


def test_wire_loads_with_other_elements_are_refused():
    text = ".subckt cell a b\nxm a a b b model w=1 l=1\n\n* WIRE LOADS\ncw_a a b 1f\nrleak a b 1meg\n.ends cell\n"
    with pytest.raises(ValueError):
        netlists.without_wire_loads(text)
