# =============================================================================
# alrix.limits.toml        Typed limits for the datasheet generator's tests
# =============================================================================

kind = "models"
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
name    = "lock_tt"
figure  = "loop.hold_error_ps"
max     = 10
unit    = "ps"
about   = "largest deviation of the phase error from its mean over the last 20 reference cycles"
corners = ["tt"]

[[spec]]
name    = "power"
figure  = "loop.power_mw"
max     = 36
unit    = "mW"
about   = "supply power of the analog blocks in lock"
corners = ["tt"]

[[spec]]
name    = "power_stretch"
figure  = "loop.power_mw"
max     = 24
unit    = "mW"
about   = "supply power of the analog blocks in lock, stretch"
corners = ["tt"]
stretch = true

[[spec]]
name    = "power_logic"
figure  = "flow.power_mw"
max     = 1
unit    = "mW"
about   = "logic power at the typical corner, from the routed netlist"
corners = ["tt"]
stretch = true

[[spec]]
name   = "jitter"
figure = "budget.jitter_ps"
max    = 1.5
unit   = "ps"
about  = "integrated random jitter, 10 kHz to 50 MHz, estimated from device noise"

[[spec]]
name   = "tuning_high"
figure = "vco.f_high_ghz"
min    = 3.28
unit   = "GHz"
about  = "highest frequency of the continuous band coverage"

[[spec]]
name   = "duty"
figure = "duty.duty_pct"
min    = 47
max    = 53
unit   = "%"
about  = "1.6 GHz CMOS output duty cycle, untrimmed"

[[spec]]
name      = "duty_mismatch"
figure    = "duty.duty_pct"
min       = 47
max       = 53
unit      = "%"
about     = "1.6 GHz CMOS output duty cycle under mismatch, mean +-3 sigma"
samples   = 30
statistic = "3sigma"
corners   = ["tt"]

[[spec]]
name    = "area"
figure  = "model.area_mm2"
unit    = "mm2"
about   = "estimated area, reported"
stretch = true

[[spec]]
name    = "logic_bench"
figure  = "logic.failures"
max     = 0
about   = "failed checks of the self-checking bench around the model"
corners = ["tt"]
