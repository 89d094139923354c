# ============================================================================
# crossings_base.toml    Benches and rows under the crossing report test
# ============================================================================
kind = "models"
kit  = "sky130"

[models]
no_liberty = "test case of the crossing report"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 3.3
temp    = 27

[[bench]]
name = "quiescent"
deck = "benches/quiescent.sp"

[[bench]]
name = "startup"
deck = "benches/startup.sp"

[[spec]]
name    = "quiescent"
figure  = "quiescent.idd_ma"
max     = 30.0
unit    = "mA"
corners = ["tt"]
reason  = "typical corner alone"

[[spec]]
name   = "replica_tracking"
figure = "quiescent.replica_mid_error_mv"
max    = 50.0
unit   = "mV"

[[spec]]
name   = "startup"
figure = "startup.bias_error_pct"
max    = 1.0
unit   = "%"
at     = {temp = [-40, 85]}
