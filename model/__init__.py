from .fit import Fit, FitError, provisional
from .loop import Loop

__all__ = ["Fit", "FitError", "Loop", "provisional"]
