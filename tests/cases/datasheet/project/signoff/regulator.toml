# Stand-in configuration for the datasheet tests (hand-written): the locked rows only.
include = "signoff/regulator.limits.toml"
