# =============================================================================
# pn.py                    Oscillator phase noise from ISF and .noise
# =============================================================================

from .spice import SimulationError


def bench_pn(corner):
    raise SimulationError("the pn bench is not built yet")
