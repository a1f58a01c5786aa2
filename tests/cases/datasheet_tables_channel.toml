# =============================================================================
# datasheet_tables_channel.toml  Small configuration for the table tests
# =============================================================================

include = "tests/cases/datasheet_tables_limits.toml"

[[spec]]
name   = "kick"
figure = "kick.kick_mv"
max    = 10
unit   = "mV"
about  = "quiet line's kick"

[[spec]]
name   = "model_tpd"
figure = "model.tpd_error_pct"
max    = 15
unit   = "%"
about  = "model delay against the transistors"

[[spec]]
name   = "model_delay"
figure = "model.tpd_ns"
max    = 8
unit   = "ns"
about  = "model delay over the PRBS"
