# ============================================================================
# tables.toml  -  configuration of the tables test run
# ============================================================================
include = "tests/cases/tables.limits.toml"

[[spec]]
name   = "gain_margin"
figure = "loop.gm_db"
min    = 10
unit   = "dB"
about  = "gain margin of the regulation loop"

[[spec]]
name   = "latch_delay"
figure = "latch.t_decide_ns"
max    = 50
unit   = "ns"
about  = "STROBE edge to latched output"
