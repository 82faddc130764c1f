import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# bench scripts import each other as top-level modules
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "model"))
