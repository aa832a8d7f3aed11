"""mercer-quad: benches, measurements and loop model of the 3.2 GHz quadrature PLL."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
