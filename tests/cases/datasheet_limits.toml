[[corner]]
name    = "typical"
process = "tt"
vdd     = 3.3
temp    = 25

[[corner]]
name    = "slow_hot"
process = "ss"
vdd     = 2.7

[[spec]]
name = "tpd"
max  = 8
unit = "ns"

[[spec]]
name = "pwd"
max  = 1000
unit = "ps"

[[spec]]
name = "trip_p_rise"
min  = 40
unit = "mV"
