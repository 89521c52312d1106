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
