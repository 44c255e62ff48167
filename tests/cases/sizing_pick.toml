# The sizing pick on its own, at the locked corners, for the study's corner test
include = "signoff/txdriver.limits.toml"

[library]
cells = ["pick"]
schematic = "build/tests/sizing/pick/{cell}.spice"

[[bench]]
name = "pick"
deck = "tests/cases/sizing_pick.sp"
