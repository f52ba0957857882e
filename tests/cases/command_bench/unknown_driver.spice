* bgr_0v6 stand-in with a cell on vg whose terminals the probe cannot sort
.subckt bgr_0v6 vdd vref vss
xq vg vb vss giarb_pnp_array
rvg vg vss 1meg
.ends bgr_0v6
