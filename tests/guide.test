# Tests of the readers behind the guide's plots (iref/guide.tcl).

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
if {[catch {
    set ::argv0 ""
    source [file join $root iref guide.tcl]
} message]} {
    puts "guide.test: cannot load iref/guide.tcl: $message"
    exit 1
}

set scratch [file join /tmp iref-guide-tests-[pid]]
file delete -force $scratch
file mkdir $scratch

proc wave_file {name lines} {
    global scratch
    set path [file join $scratch $name.txt]
    set f [open $path w]
    puts $f [join $lines \n]
    close $f
    return $path
}

test curve-sorted {the temp bench's curve comes back sorted by temperature, the sweep's repeated 27 C once} -body {
    iref::guide::temperature_curve "temp: branch 1 at 27 C carries 10.0 uA\ntemp: branch 1 at 125 C carries 7.6 uA\nnoise\ntemp: branch 1 at 27 C carries 10.0 uA\ntemp: branch 1 at -40 C carries 11.5 uA\n"
} -result {{-40 11.5} {27 10.0} {125 7.6}}

test curve-garbled {a value that is no number is an error} -body {
    iref::guide::temperature_curve "temp: branch 1 at 27 C carries 10.0 uA\ntemp: branch 1 at 32 C carries 9.8e uA\n"
} -returnCodes error -result {guide: the temp bench printed '32 C, 9.8e uA', not numbers}

test curve-none {a run that printed no curve is an error} -body {
    iref::guide::temperature_curve "temp: no figures, R1 carries 1 mV at a point, a wrong state\n"
} -returnCodes error -result {guide: the temp bench printed no curve}

test wave-window {the waveform in us and uA, inside 0.2 to 40 us} -body {
    iref::guide::ramp_wave [wave_file good {"time i(vout1) v(supply)" "1e-07 -2e-03 1.8" "5e-07 4e-04 1.8" "2e-05 1e-05 1.8" "5e-05 1e-05 1.8"}]
} -result {{0.5 400.0} {20.0 10.0}}

test wave-header {a file with another header is an error} -body {
    iref::guide::ramp_wave [wave_file header {"time i(vout2) v(supply) x" "1e-07 1e-05 1.8 0"}]
} -returnCodes error -match glob -result {guide: */header.txt does not start with the bench's header time i(vout1) v(supply)}

test wave-garbled {a garbled line is an error naming it} -body {
    iref::guide::ramp_wave [wave_file garbled {"time i(vout1) v(supply)" "5e-07 4e-04 1.8" "6e-07 4e-0x 1.8"}]
} -returnCodes error -match glob -result {guide: line 3 of */garbled.txt is garbled}

test wave-missing {a missing file is an error} -body {
    iref::guide::ramp_wave [file join $scratch none.txt]
} -returnCodes error -match glob -result {guide: cannot read */none.txt}

file delete -force $scratch
cleanupTests
