"""Production trim of bgr."""

from trim.procedure import MeasurementError, TrimFailure, TrimResult, box_drift_ppm, trim

__all__ = ["MeasurementError", "TrimFailure", "TrimResult", "box_drift_ppm", "trim"]
