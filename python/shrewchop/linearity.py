"""Transfer curve linearity against the zero-input reading."""

import numpy as np

from shrewchop.measure import MeasureError


def line_through_zero(levels, outputs):
    """Slope of the least-squares line through the zero-input point, and the largest deviation.

    The meter subtracts its heater-off zero, so the line must pass through
    the output at zero input. The deviation keeps its sign.
    """
    levels = np.asarray(levels, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if levels.shape != outputs.shape or len(levels) < 3:
        raise MeasureError("need three or more levels with one output each")
    if not np.all(np.isfinite(outputs)):
        raise MeasureError("an output is not finite")
    zero = np.nonzero(levels == 0)[0]
    if len(zero) != 1:
        raise MeasureError("the curve needs exactly one zero-input level")
    shifted = outputs - outputs[zero[0]]
    slope = float(np.sum(levels * shifted) / np.sum(levels ** 2))
    if slope == 0:
        raise MeasureError("the curve has no slope")
    residual = shifted - slope * levels
    worst = int(np.argmax(np.abs(residual)))
    return slope, float(residual[worst])
