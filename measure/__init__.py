# ------------------------------------------------------------------------------------------------------------------
# __init__.py   measurements on simulated waveforms
# ------------------------------------------------------------------------------------------------------------------
from .edges import edge_times
from .lockcount import LockCount, lock_count
from .power import average_power_mw, power_from_raw, supply_powers_mw
from .raw import RawError, RawPlot, read_plots, read_raw, write_raw
from .spur import largest_spur, spur_dbc, tone_amplitudes_s
from .tie import Tie, tie_fit, tie_ideal, tie_pp_s

__all__ = ["edge_times", "LockCount", "lock_count", "average_power_mw", "power_from_raw", "supply_powers_mw",
           "RawError", "RawPlot", "read_plots", "read_raw", "write_raw", "largest_spur", "spur_dbc",
           "tone_amplitudes_s", "Tie", "tie_fit", "tie_ideal", "tie_pp_s"]
