"""bgr's production procedure: two-point trim at 20 and 60 C (see trim.procedure)."""

from trim.procedure import MeasurementError, TrimFailure, TrimResult, box_drift_ppm, trim

__all__ = ["MeasurementError", "TrimFailure", "TrimResult", "box_drift_ppm", "trim"]
