kind = "analog"
kit  = "ihp-sg13g2"

[[spec]]
name      = "stage1_offset"
figure    = "op.stage1_offset_mv"
min       = -100
max       = "100"
unit      = "mV"
samples   = 40
statistic = "3sigma"
