* giarb_ring_ntap_corner: n-tap guard-ring segment in its own n-well, no device

.subckt giarb_ring_ntap_corner tap
.ends giarb_ring_ntap_corner
