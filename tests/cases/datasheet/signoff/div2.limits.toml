# =============================================================================
# div2.limits.toml         Typed divider row for the datasheet tests
# =============================================================================

kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.14
temp    = 125

[[spec]]
name   = "divide_range"
figure = "div2.f_max_ghz"
min    = 3.6
unit   = "GHz"
about  = "highest tank frequency that the divider halves exactly"
