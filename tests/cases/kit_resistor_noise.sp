Kit resistor thermal noise

.lib sky130A/libs.tech/combined/sky130.lib.spice tt

ikit 0 top dc 1u ac 1
xkit top 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=100
iplain 0 plain dc 1u ac 1
rplain plain 0 1k

.control
op
let rkit_ohm = v(top) / 1u
let rhead_ohm = @r.xkit.x0.rend1[resistance]
print rkit_ohm rhead_ohm

alter rplain resistance = rkit_ohm
op
let rplain_ohm = v(plain) / 1u
print rplain_ohm

noise v(top) ikit dec 1 1k 10k
setplot previous
let vn_kit = onoise_spectrum[0]
print vn_kit

noise v(plain) iplain dec 1 1k 10k
setplot previous
let vn_plain = onoise_spectrum[0]
print vn_plain
.endc

.end
