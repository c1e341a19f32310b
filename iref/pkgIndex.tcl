# Packages of the reference's scripts, for auto_path.
package ifneeded iref::kit 0.1 [list source [file join $dir kit.tcl]]
package ifneeded iref::card 0.1 [list source [file join $dir card.tcl]]
package ifneeded iref::devices 0.1 [list source [file join $dir devices.tcl]]
package ifneeded iref::sizing 0.1 [list source [file join $dir sizing.tcl]]
package ifneeded iref::tables 0.1 [list source [file join $dir tables.tcl]]
package ifneeded iref::benchrun 0.1 [list source [file join $dir benchrun.tcl]]
package ifneeded iref::plot 0.1 [list source [file join $dir plot.tcl]]
