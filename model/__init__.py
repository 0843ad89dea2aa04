from .biquad import Biquad
from .capacitors import read_capacitors
from .integrator import integrator_error
from .testloop import LoopState, limit_cycle, simulate, worst_settling
