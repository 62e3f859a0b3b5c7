# Hand-written crossings for tests/test_crossings.py: X1 is ss_1v62_m40 with passives high,
# X2 is fast and hot at 1.62 V.
[[corner]]
name = "X1"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "X2"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"
