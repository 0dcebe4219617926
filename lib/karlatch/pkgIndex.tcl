# ------------------------------------------------------------------------------
# pkgIndex.tcl  package index of the karlatch library
# ------------------------------------------------------------------------------

package ifneeded karlatch::schematic 0.1 [list source [file join $dir schematic.tcl]]
package ifneeded karlatch::handcalc 0.1 [list source [file join $dir handcalc.tcl]]
package ifneeded karlatch::extracted 0.1 [list source [file join $dir extracted.tcl]]
package ifneeded karlatch::benches 0.1 [list source [file join $dir benches.tcl]]
package ifneeded karlatch::tables 0.1 [list source [file join $dir tables.tcl]]
package ifneeded karlatch::mismatch 0.1 [list source [file join $dir mismatch.tcl]]
package ifneeded karlatch::lowend 0.1 [list source [file join $dir lowend.tcl]]
package ifneeded karlatch::agree 0.1 [list source [file join $dir agree.tcl]]
package ifneeded karlatch::draw 0.1 [list source [file join $dir draw.tcl]]
package ifneeded karlatch::model 0.1 [list source [file join $dir model.tcl]]
package ifneeded karlatch::proof 0.1 [list source [file join $dir proof.tcl]]
package ifneeded karlatch::trip 0.1 [list source [file join $dir trip.tcl]]
package ifneeded karlatch::offset 0.1 [list source [file join $dir offset.tcl]]
package ifneeded karlatch::pool 0.1 [list source [file join $dir pool.tcl]]
package ifneeded karlatch::transient 0.1 [list source [file join $dir transient.tcl]]
package ifneeded karlatch::window 0.1 [list source [file join $dir window.tcl]]
package ifneeded karlatch::scurve 0.1 [list source [file join $dir scurve.tcl]]
package ifneeded karlatch::repeat 0.1 [list source [file join $dir repeat.tcl]]
package ifneeded karlatch::netcompare 0.1 [list source [file join $dir netcompare.tcl]]
package ifneeded karlatch::noise 0.1 [list source [file join $dir noise.tcl]]
