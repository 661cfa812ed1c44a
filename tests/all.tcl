# tcltest driver for every suite in tests/
package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 {*}$argv
set failed [runAllTests]

# Known misses run again on their own and are printed, but do not gate.
puts "\nKnown misses (listed in signoff/pending, not gating):"
configure -constraints knownMiss -limitconstraints 1
runAllTests

exit $failed
