# Row table known answers: limits

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.32
temp = -40

# lowest first and lowest last
[[spec]]
name = "low_first"
figure = "ac.low_first"
min = 10
unit = "dB"
about = "min row, worst at tt"

[[spec]]
name = "low_last"
figure = "ac.low_last"
min = 10
unit = "dB"
about = "min row, worst at ff_cold"

# highest first and highest last
[[spec]]
name = "high_first"
figure = "ac.high_first"
max = 5
unit = "us"
about = "max row, worst at tt"

[[spec]]
name = "high_last"
figure = "ac.high_last"
max = 5
unit = "us"
about = "max row, worst at ff_cold"

# nearest either limit
[[spec]]
name = "window_low"
figure = "ac.window_low"
min = 3
max = 6
unit = "MHz"
about = "window row, nearest its floor at ss_hot"

[[spec]]
name = "window_high"
figure = "ac.window_high"
min = 3
max = 6
unit = "MHz"
about = "window row, nearest its ceiling at ff_cold"

[[spec]]
name = "missed"
figure = "ac.missed"
max = 5
unit = "mW"
corners = ["tt"]
reason = "typical only"
about = "max row over its limit"

[[spec]]
name = "goal_met"
figure = "noise.goal_met"
max = 25
unit = "nV/rtHz"
stretch = true
about = "stretch row inside its limit"

[[spec]]
name = "goal_missed"
figure = "noise.goal_missed"
max = 25
unit = "nV/rtHz"
stretch = true
about = "stretch row over its limit"

[[spec]]
name = "spread"
figure = "offset.vos"
max = 8
unit = "mV"
samples = 3
statistic = "sigma"
about = "sigma row"

[[spec]]
name = "absent"
figure = "model.error_pct"
max = 5
unit = "%"
about = "row that the run never reached"

[[spec]]
name = "empty"
figure = "ac.empty"
min = 1
unit = "dB"
about = "row with no value at any corner"

[[spec]]
name = "power"
figure = "startup.power_mw"
max = 4
unit = "mW"
corners = ["tt"]
reason = "typical only"
about = "supply power"
