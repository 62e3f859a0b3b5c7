# Made-up rows for the datasheet's tests, in the shape of signoff/arupump.limits.toml.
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

[[corner]]
name = "ff_1v98_85"
process = "ff"
vdd = 1.98
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "output_accuracy"
figure = "rail.error_mv"
max = 50
unit = "mV"
about = "VOUT within 2.5 V +-50 mV, 0 and 100 uA"
at = {iload = ["0", "100u"]}

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 50
unit = "deg"
about = "Loop phase margin at 0 uA"
at = {iload = "0"}

[[spec]]
name = "supply_current"
figure = "rail.idd_ma"
max = 0.85
unit = "mA"
about = "VDD current at 100 uA, typical corner"
corners = ["tt_1v80_27"]
reason = "typical only"
at = {iload = "100u"}

[[spec]]
name = "pump_headroom"
figure = "pump.vout_min_v"
min = 2.65
unit = "V"
about = "Doubler minimum at 175 uA, slow corner"
corners = ["ss_1v62_m40"]
reason = "slow only"
at = {iload = "175u"}

[[spec]]
name = "mismatch_yield"
figure = "rail.within"
min = 0.975
about = "Share of 40 samples within +-50 mV"
samples = 40
statistic = "mean"
corners = ["ss_1v62_m40"]
at = {iload = "100u"}

[[spec]]
name = "model_agreement"
figure = "model.agreement_mv"
max = 10
unit = "mV"
about = "Error model against the whole circuit"

[[spec]]
name = "ripple_stretch"
figure = "rail.ripple_mv"
max = 5
unit = "mV"
stretch = true
at = {iload = "100u"}

[[spec]]
name = "logic_bench"
figure = "ctrl_bench.failures"
max = 0
about = "ctrl self-checking bench: failures"
corners = ["tt_1v80_27"]
reason = "RTL only"
