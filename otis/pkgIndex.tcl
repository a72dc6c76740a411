# Tcl package index for OTIS (Off-state Table Inference Surrogate).
if {![package vsatisfies [package provide Tcl] 8.6-]} {return}
package ifneeded otis 0.1 [list source [file join $dir otis.tcl]]
