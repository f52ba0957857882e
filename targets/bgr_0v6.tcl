# 0.6 V Banba reference target

# Name the kit and the specification
set kit sky130A
set limits signoff/bgr_0v6.limits.toml

# Set the core. Q2 holds eight units around Q1, and each branch starts from
# this PTAT current at 27 C, which the core solver replaces.
set emitter_ratio 8
set ptat_current 0.5e-6
set pnp_units {sky130_fd_pr__pnp_05v5_W0p68L0p68 sky130_fd_pr__pnp_05v5_W3p40L3p40}

# Integrate noise over the band of the noise bench
set noise_band {10 100e3}
set noise_corner tt
set noise_temp 27
