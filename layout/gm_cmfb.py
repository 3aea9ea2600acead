import sys
from pathlib import Path

from rows import (POWER_DOWN, Mos, band_switch_row, cascodes, check_sizes, draw, input_rows, load, load_rows,
                  quads, resistor_row, signal_tails, tail, tail_dummy, wrap)

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cells.netlists import GM_CMFB  # noqa: E402

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "sensep", "sensen", "ntail", "ndeg", "pcas", "vcm",
         "cml", "en", "enb", "band0"]


def rows(sizes):
    check_sizes(sizes)
    sense = dict(width=sizes.sense_width, length=sizes.sense_length)
    fold = dict(width=sizes.fold_width, length=sizes.fold_length)
    sense_pairs = [Mos(False, **sense, source="ca", gate="sensep", drain="fold"),
                   Mos(False, **sense, source="ca", gate="vcm", drain="vdd"),
                   Mos(False, **sense, source="cb", gate="vcm", drain="vdd"),
                   Mos(False, **sense, source="cb", gate="sensen", drain="fold")]
    switches = POWER_DOWN + [Mos(False, 2, 0.5, "sink", "en", "cml"),
                             Mos(False, 1, 0.5, "sinkb", "band0", "sink")]
    fold_mirror = [Mos(True, **fold, source="vdd", gate="fold", drain="fold"),
                   Mos(True, **fold, source="vdd", gate="fold", drain="cml"),
                   Mos(True, 1, 0.5, "vdd", "en", "cml"),
                   Mos(True, 1, 0.5, "vdd", "en", "fold")]
    return [
        resistor_row(sizes),
        band_switch_row(sizes),
        *input_rows(sizes),
        *wrap(signal_tails(sizes) + quads(tail(sizes, "ca"), tail(sizes, "cb"), sizes.cmfb_tail_units),
              tail_dummy(sizes)),
        sense_pairs + switches,
        *wrap([[tail(sizes, "sink")]] * (sizes.sink_units - sizes.band_sink_units)
              + [[tail(sizes, "sinkb")]] * sizes.band_sink_units),
        *load_rows(sizes),
        *wrap(cascodes(sizes) + [[device] for device in fold_mirror]
              + [[load(sizes, "cml")]] * sizes.diode_units),
    ]


def build(sizes, name="gm_cmfb"):
    return draw(name, rows(sizes), PORTS)


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/gm_cmfb.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    build(GM_CMFB).layout.write(str(target))


if __name__ == "__main__":
    main()
