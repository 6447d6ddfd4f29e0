# ----------------------------------------------------------------------------
# defaults.py  Sample sizes the command line and the decks share
# ----------------------------------------------------------------------------
from pathlib import Path

# kept free of the fitting libraries, so that the argument parser starts at once
POINTS = 40
ROUNDS = 3
REGRESSION = Path("tests/cases/regression/points.txt")
