# =============================================================================
# alrix.toml               Typed configuration for the datasheet tests
# =============================================================================

include = ["signoff/alrix.limits.toml"]

[[spec]]
name   = "preset_settle"
figure = "loop_filter.preset_error_mv"
max    = 10
unit   = "mV"
about  = "worst filter node from vdd/2, 1 us after preset from the opposite rails"
