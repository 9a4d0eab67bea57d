# =============================================================================
# div2.toml                Typed divider configuration for the datasheet tests
# =============================================================================

include = "signoff/div2.limits.toml"
