# A configuration of two rows, for the datasheet table's tests
[[spec]]
name = "loss"
figure = "rf.il_db"
max = 1.5
unit = "dB"
about = "Insertion loss"

[[spec]]
name = "margin"
figure = "buffer_loop.pm_deg"
min = 60
unit = "deg"
about = "Phase margin"

[[spec]]
name = "offset"
figure = "model_spread.cmp_offset_mv"
max = 3
unit = "mV"
statistic = "3sigma"
samples = 30
about = "Offset"
