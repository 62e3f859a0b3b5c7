# Hand-written limits for tests/test_crossings.py (not the project's locked rows): two
# locked-style corners, a row at every corner, one set at a corner, a stretch row and a
# mismatch row.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt_1v80_27"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss_1v62_m40"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "function"
figure = "rail.error_mv"
max = 50
at = {iload = "100u"}

[[spec]]
name = "accuracy"
figure = "reg.error_mv"
max = 20
at = {iload = ["0", "100u"]}

[[spec]]
name = "ripple"
figure = "rail.ripple_mv"
max = 15
at = {iload = "100u"}

[[spec]]
name = "ripple_stretch"
figure = "rail.ripple_mv"
max = 5
stretch = true
at = {iload = "100u"}

[[spec]]
name = "current_tt"
figure = "rail.idd_ma"
max = 0.85
corners = ["tt_1v80_27"]
at = {iload = "100u"}

[[spec]]
name = "headroom"
figure = "pump.vout_min_v"
min = 2.65
corners = ["ss_1v62_m40"]
at = {iload = "175u"}

[[spec]]
name = "yield"
figure = "rail.within"
min = 0.975
samples = 40
statistic = "mean"
at = {iload = "100u"}
