# Stand-in configuration for the datasheet tests (hand-written): the locked rows and one project row.
include = "signoff/arupump.limits.toml"

# A project row of the configuration, as in signoff/arupump.toml (two loads here).
[[spec]]
name = "supply_rejection"
figure = "loop.psr_db"
min = 20
unit = "dB"
about = "Supply rejection: worst tone, VDD to VOUT"
at = {iload = ["0", "100u"]}
