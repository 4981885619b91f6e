"""Stability post script: least Rollett K and largest |delta| over the bank codes' Touchstone files."""

import os
import sys
from pathlib import Path

from .sparams import worst_stability
from .spice_data import DataError

CODES = 16


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set: run this post script through signoff")
    files = [Path(folder) / f"stability_code{code}.s2p" for code in range(CODES)]
    k_min, delta_max = worst_stability(files)
    print(f"k_min = {k_min:.6g}")
    print(f"delta_max = {delta_max:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DataError as error:
        print(f"stability failed: {error}", file=sys.stderr)
        sys.exit(1)
