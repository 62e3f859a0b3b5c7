# Stand-in configuration for the datasheet tests (hand-written): the locked rows and one project row.
include = "signoff/regulator.limits.toml"

[[spec]]
name = "supply_rejection"
figure = "psr.psr_db"
min = 20
unit = "dB"
about = "Regulator alone: worst tone, VDD to VOUT"
at = {iload = ["100u"]}
