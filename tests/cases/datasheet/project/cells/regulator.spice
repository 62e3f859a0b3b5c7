* regulator: a stand-in input of the test runs (its sha256 is in runs/*/report.json)
.subckt regulator A B
.ends regulator
