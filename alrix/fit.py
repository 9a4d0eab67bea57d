# =============================================================================
# fit.py                   Model bench: loop parameters from the cells
# =============================================================================

from .spice import SimulationError


def bench_model(corner):
    raise SimulationError("the model bench is not built yet")
