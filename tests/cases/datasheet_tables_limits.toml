# =============================================================================
# datasheet_tables_limits.toml  Small limits for the datasheet table tests
# =============================================================================

[[corner]]
name    = "typical"
process = "tt"
vdd     = 3.3
temp    = 25

[[corner]]
name    = "slow_hot"
process = "ss"
vdd     = 2.7
temp    = 125

[[corner]]
name    = "slow_cold"
process = "ss"
vdd     = 2.7
temp    = -40

[[spec]]
name    = "prbs_200"
figure  = "prbs.errors"
max     = 0
at      = {bitrate = 2e8}
stretch = true
about   = "PRBS errors at 200 Mb/s"

[[spec]]
name   = "tpd"
figure = "prbs.tpd_ns"
max    = 8
unit   = "ns"
at     = {bitrate = 1e8}
about  = "largest propagation delay"

[[spec]]
name   = "powerup"
figure = "powerup.settle_us"
max    = 1
unit   = "us"
at     = {ramp_side = [0, 1], data_level = [0, 1]}
about  = "last wrong output after 2.7 us"

[[spec]]
name      = "trip_p_rise"
figure    = "comparator.trip_p_rise_mv"
min       = 40
unit      = "mV"
samples   = 3
statistic = "3sigma"
corners   = ["slow_hot", "slow_cold"]
reason    = "the slow corners set the hysteresis"

[[spec]]
name      = "trip_n_rise"
figure    = "comparator.trip_n_rise_mv"
min       = 40
unit      = "mV"
samples   = 3
statistic = "3sigma"
corners   = ["slow_hot", "slow_cold"]
reason    = "the slow corners set the hysteresis"

[[spec]]
name    = "logic_bench"
figure  = "logic_bench.failures"
max     = 0
corners = ["typical"]
reason  = "the Icarus tests have no analog corner"
