"""Figures printed for signoff as 'name = number'."""

import math
import sys


def figure(name, value):
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    print(f"{name} = {value:.6g}")


def run(main):
    """Run a post script's main, turning any error into a non-zero exit."""
    try:
        main()
    except Exception as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
