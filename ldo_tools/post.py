"""Shared frame of the post-processing scripts run after a signoff deck."""

import os
import sys
from pathlib import Path

from .measure import MeasureError


def run_directory():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def run(name, measure):
    """Print the figures of measure() as name = number, or fail with exit 1."""
    try:
        figures = measure(run_directory())
    except (MeasureError, OSError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0
