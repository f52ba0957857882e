# 0.6 V Banba reference target

# Name the kit and the specification
set kit sky130A
set limits signoff/bgr_0v6.limits.toml

# Set the core. Q2 holds eight units around Q1, and each branch starts from
# this PTAT current at 27 C. It sits below the first estimate of 0.5 uA so
# that the supply current with the kit's resistor coefficient stays under
# its limit at the fast, hot, high-supply corner.
set emitter_ratio 8
set ptat_current 0.4e-6
set pnp_units {sky130_fd_pr__pnp_05v5_W0p68L0p68 sky130_fd_pr__pnp_05v5_W3p40L3p40}

# Take the emitter access resistance of Q1 and of each Q2 unit from the
# extracted pnp tile, so that R1 is set for what the layout gives
set pnp_access netlist/giarb_pnp_array_access.txt

# Draw every resistor from segments of one cell, none shorter than the tables go
set resistor sky130_fd_pr__res_xhigh_po_0p69
set segment_min_um 10
set resistor_dummies 4

# Set R2/R1 finer than a whole segment with up to two groups of at most this
# many segments in parallel in each part of a tap string. R1 holds only a
# few segments, so groups of up to four left steps of 0.23 % in R2/R1.
set largest_group 8

# Size the current sources and the amplifier in 4 um fingers. Long mirrors
# keep I3/I1 steady while VBE1 moves M1 and M2 over 0.3 V of drain voltage.
# The dummies are those that the tiles draw: a row of three pair leaves
# above and below the mirror tile (8 fingers here and 4 with the loads),
# and a pair leaf at both ends of each of the four rows of the input pair.
set mirror {device sky130_fd_pr__pfet_01v8_lvt length 8 fingers 32 dummies 8}
set mirror_choices {32 16}
set load {device sky130_fd_pr__pfet_01v8_lvt length 8 dummies 4}
set pair {device sky130_fd_pr__nfet_01v8_lvt length 1 dummies 16}
set tail {device sky130_fd_pr__nfet_01v8_lvt length 4 fingers 1}

# Repeat the tail up to this many times M4's current, while the pair's
# noise takes more than this share of the noise limit in power
set tail_ratios {1 2 3}
set amp_noise_share 0.12

# Keep the predicted supply current under this share of its limit. The
# prediction takes each corner's own resistors and leaves out the start-up
# inverter.
set idd_share 0.95

# Hold every amplifier and core device this far above 4 VT of drain voltage
set headroom_margin 0.01

# Hold both TC rows this far under their limit. R2/R1 is chosen over the
# crossings as well only while they keep this margin.
set tc_margin 3.0

# Place the loop crossover at the typical corner, and draw Cc from square
# MIM units of this leaf, whose side Giarb reads from cells/
set crossover_hz 150e3
set mim_unit giarb_mim_unit

# Hold the drain of M3 at va with a series device under M3 and an
# auxiliary amplifier. Each share is of a branch, drawn as copies of the
# mirror on vg. The series device is the smallest of the list that leaves
# the amplifier's output its headroom, because its gate swings during
# start-up and couples into vref through the device's own capacitance.
set equaliser {
    pfet sky130_fd_pr__pfet_01v8_lvt nfet sky130_fd_pr__nfet_01v8_lvt
    reference_share 0.0625 tail_share 0.125 source_share 0.125 pullup_share 0.125
    diode_fingers 1 bias_length 4 diode_length 4 pair_length 1 pair_choices {2 4 8} pair_gmid 24 cascode_length 0.5
    series_length 0.5 series_choices {8 16 32} dummies 2 crossover_hz 250e3
}

# Draw the start-up: an inverter on vref, with pull-downs on vg and on the
# series gate, so that the series device conducts until vref is up
set startup {sense_p {w 0.42 l 20} sense_n {w 1 l 1} pull {w 0.42 l 4} pull_series {w 0.42 l 4}}
set startup_corners {ss_cold_low ff_hot_high}

# Integrate noise over the band of the noise bench
set noise_band {10 100e3}
set noise_corner tt
set noise_temp 27

# Add MIM capacitance at vref while R3 times all of it there stays under
# this time constant at the highest R3. At 11 us the settle row read 45.6 us
# of its 50 at ss_cold_low and 125 C, and at 8.9 us it read 36.6 us.
set vref_tau 11e-6
