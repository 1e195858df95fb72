# supply current by block at tt, run once outside CI by make power-by-block
include = "signoff/alster.toml"

[[bench]]
name = "power_by_block"
deck = "benches/power_by_block.sp"
minutes = 20
