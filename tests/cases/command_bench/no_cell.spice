* Netlist that holds another cell only
.subckt giarb_leg top vg vss
rtop top vg 100k
gx vg vss top vss 1e-6
.ends giarb_leg
