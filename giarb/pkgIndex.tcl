# Giarb package index

package ifneeded giarb::physics 0.1 [list source [file join $dir physics.tcl]]
package ifneeded giarb::pnparray 0.1 [list source [file join $dir pnp_array.tcl]]
package ifneeded giarb::ngspice 0.1 [list source [file join $dir ngspice.tcl]]
package ifneeded giarb::characterise 0.1 [list source [file join $dir characterise.tcl]]
package ifneeded giarb::tables 0.1 [list source [file join $dir tables.tcl]]
package ifneeded giarb::target 0.1 [list source [file join $dir target.tcl]]
package ifneeded giarb::pnpunit 0.1 [list source [file join $dir pnp_unit.tcl]]
