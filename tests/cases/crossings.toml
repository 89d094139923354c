# ============================================================================
# crossings.toml    One crossing over the report test's base
# ============================================================================
include = "tests/cases/crossings_base.toml"

[[corner]]
name    = "hot_low"
process = "ss"
vdd     = 3.0
temp    = 85
res     = "low"
cap     = "low"
