import sys
from pathlib import Path

# Put the project root on the path so that a bare `pytest` finds model/
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
