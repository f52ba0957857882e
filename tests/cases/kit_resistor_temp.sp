Kit resistor value over temperature

.lib sky130A/libs.tech/combined/sky130.lib.spice tt

ikit 0 top dc 1u
xkit top 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=100

.control
option temp=-40
op
let r_cold_ohm = v(top) / 1u
print r_cold_ohm

option temp=27
op
let r_room_ohm = v(top) / 1u
print r_room_ohm

option temp=125
op
let r_hot_ohm = v(top) / 1u
print r_hot_ohm
.endc

.end
