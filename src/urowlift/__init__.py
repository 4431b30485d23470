"""urowlift: the urow272/urow333 SKY130 standard-cell libraries and their retargeter."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
