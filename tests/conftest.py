import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The benches, the model, the logic benches' runners and the document scripts import one another
# as plain modules, as they do when run from the project's root.
for folder in ("benches", "model", "tb", "scripts"):
    sys.path.insert(0, str(ROOT / folder))
