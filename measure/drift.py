import numpy as np

from .waves import MeasurementError


def gain_drift(temperatures, gains_db):
    """Drift of a gain in %/C from a straight-line fit of its dB value over temperature."""
    temperatures, gains_db = np.asarray(temperatures, float), np.asarray(gains_db, float)
    if temperatures.shape != gains_db.shape or np.unique(temperatures).size < 3:
        raise MeasurementError("the drift needs one gain at each of three or more temperatures")
    if not (np.all(np.isfinite(temperatures)) and np.all(np.isfinite(gains_db))):
        raise MeasurementError("a temperature or gain is not a number")
    slope_db = np.polyfit(temperatures, gains_db, 1)[0]
    return 100 * (10 ** (slope_db / 20) - 1)
