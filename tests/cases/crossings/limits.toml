# the locked part of the made-up crossings configuration
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "decision_time"
figure = "comparator_delay.decision_ns"
max = 20
unit = "ns"
