"""Prints NAME:TEMP:VDD for each named corner of the crossings configuration.

Usage: python3 benches/crossings.py CORNER[,CORNER...]
"""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def corners(path):
    config = tomllib.loads(path.read_text())
    found = {}
    if "include" in config:
        found.update(corners(ROOT / config["include"]))
    for corner in config.get("corner", []):
        found[corner["name"]] = corner
    return found


def main(names):
    known = corners(ROOT / "benches/crossings.toml")
    for name in names.split(","):
        if name not in known:
            sys.exit(f"crossings.py: no corner {name}")
        print(f"{name}:{known[name]['temp']}:{known[name]['vdd']}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
