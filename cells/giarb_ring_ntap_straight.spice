* giarb_ring_ntap_straight: n-tap guard-ring segment in its own n-well, no device

.subckt giarb_ring_ntap_straight tap
.ends giarb_ring_ntap_straight
