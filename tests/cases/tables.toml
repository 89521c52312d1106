# Row table known answers: own rows
include = "tests/cases/tables_limits.toml"

[[spec]]
name = "every_sample"
figure = "offset.cm"
min = -30
max = 30
unit = "mV"
samples = 3
about = "own row on every sample. Second sentence left out"

[[spec]]
name = "partial"
figure = "ac.partial"
min = 50
unit = "mV"
about = "own row with one corner unmeasured"

[[spec]]
name = "shifted"
figure = "startup.settle_us"
max = 5
unit = "us"
at = {dac_shift = [-0.1, 0.1]}
about = "own row at two values of a deck parameter"
