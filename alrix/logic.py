# =============================================================================
# logic.py                 Self-checking logic bench around the plant
# =============================================================================

from .spice import SimulationError


def bench_logic(_corner=None):
    raise SimulationError("the logic bench is not built yet")
