import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "tests" / "cases")]

import make_cases  # noqa: E402

# The raw files are written afresh for every session and never committed
make_cases.write_synthetic(make_cases.CASES)
make_cases.write_ngspice(make_cases.CASES)
