# Slow PMOS, cold, low supply
include = "signoff/bgr_0v6.toml"
name = "bgr_0v6"

[[corner]]
name = "sf_cold_low"
process = "sf"
vdd = 1.08
temp = -40
