# Giarb package index

package ifneeded giarb::physics 0.1 [list source [file join $dir physics.tcl]]
package ifneeded giarb::pnparray 0.1 [list source [file join $dir pnp_array.tcl]]
