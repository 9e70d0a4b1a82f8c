from .rawfile import Plot, RawFileError, read
from .waveform import MeasurementError, Oscillation, measure
from .chain import ZeroPhase, quadrature, zero_phase

__version__ = "0.1.0"
