# Made-up row for the datasheet's tests, in the shape of signoff/regulator.limits.toml.
kind = "analog"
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

[[corner]]
name = "ff_1v98_85"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "output_accuracy"
figure = "reg.error_mv"
max = 50
unit = "mV"
about = "Regulator alone: VOUT within 2.5 V +-50 mV"
at = {iload = ["0", "100u"]}
