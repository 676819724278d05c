from .analysis import enable_sweep, figures, lock_time, mode_switch, settled, small_signal, trimmed
from .params import FigureError, LoopParams, ParameterError, load_params
from .simulate import Trace, simulate
