# Mean code of a DC run
import numpy as np

FULL_SCALE = 1.0


def mean_code_error(levels, vin, settle, average):
    """Error of the mean DAC level over `average` cycles after `settle`, in % of full scale."""
    levels = np.asarray(levels, dtype=float)
    if settle < 0 or average <= 0:
        raise ValueError("settle and average must be positive counts")
    if levels.size < settle + average:
        raise ValueError(f"{levels.size} cycles, {settle + average} needed")
    window = levels[settle:settle + average]
    return 100 * (window.mean() - vin) / FULL_SCALE
