# Unit tests of the gazlay generators, run inside batch Magic by make unit

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root gazlay]
package require gazlay

set scratch [file join $root build unit spice]
file delete -force $scratch
gazlay::output $scratch

configure -verbose {body error}
set passed 0
set failed 0
source [file join $root tests helpers.tcl]
foreach file [lsort [glob -directory [file join $root tests] *.test]] {
    source $file
}
set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
set skipped $::tcltest::numTests(Skipped)
cleanupTests
if {$skipped} {
    puts "unit: $skipped tests were skipped"
    incr failed $skipped
}
if {$passed == 0} {
    puts "unit: no test ran"
    incr failed
}
puts "unit: $passed passed, $failed failed"
quit -noprompt
