# ---------------------------------------------------------------------------
# conftest.py  make the hohen_burst package importable
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
