# ============================================================================
# tables.limits.toml  -  locked part of the tables test configuration
# ============================================================================
kind = "models"
kit  = "ihp-sg13g2"

[[spec]]
name   = "accuracy"
figure = "cal.error_mv"
min    = -6
max    = 6
unit   = "mV"
about  = "VOUT error after calibration"

[[spec]]
name    = "untrimmed_error"
figure  = "cal.untrimmed_mv"
stretch = true
unit    = "mV"
about   = "VOUT error before calibration, printed only"

[[spec]]
name   = "psrr"
figure = "psrr.psrr_db"
min    = 20
unit   = "dB"
about  = "rejection of VIN at 1 MHz, 5 mA"

[[spec]]
name   = "noise"
figure = "noise.vn_nv"
max    = 40
unit   = "nV/rtHz"
about  = "output noise density at 1 MHz"

[[spec]]
name   = "model_agreement"
figure = "model.vout_diff_mv"
max    = 2
unit   = "mV"
about  = "settled VOUT at 5 mA, model against transistors"

[[spec]]
name   = "sar_route"
figure = "sar_flow.violations"
max    = 0
about  = "routing and antenna violations of the SAR"
