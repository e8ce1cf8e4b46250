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

[[spec]]
name    = "sar_setup"
figure  = "sar_flow.setup_slack_ns"
min     = 0
unit    = "ns"
corners = ["tt_27C_1v26"]
about   = "worst setup slack of the SAR"
