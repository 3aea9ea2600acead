import sys
from pathlib import Path

from rows import draw, transconductor_rows

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from cells.netlists import GM_Q, transconductor_ports  # noqa: E402


def build(sizes, name="gm_q"):
    return draw(name, transconductor_rows(sizes), transconductor_ports(sizes).split())


def main():
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/layout/gm_q.gds"
    target.parent.mkdir(parents=True, exist_ok=True)
    build(GM_Q).layout.write(str(target))


if __name__ == "__main__":
    main()
