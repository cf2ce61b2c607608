import numpy as np


def print_figures(fig):
    """Prints 'name = value' as signoff reads it, and fails the run on a figure that is not finite."""
    for name, value in fig.items():
        if not np.isfinite(value):
            raise SystemExit(f"{name} is not finite")
        print(f"{name} = {value:.4f}")
