"""Shared by the benches' post scripts: prints figures as signoff reads them, 'name = number'."""
import numpy as np


def print_figures(fig):
    """Prints each figure; a figure that is not finite stops the script, so the run fails."""
    for name, value in fig.items():
        if not np.isfinite(value):
            raise SystemExit(f"{name} is not finite")
        print(f"{name} = {value:.4f}")
