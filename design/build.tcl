set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root

# Magic ends a script that fails with status 0, so every error is caught here
if {[catch {
    package require arotile
    arotile::set_output [file join $root build]
    source [file join $root design common.tcl]
    foreach block {ubc_n ubc_p bias} {
        source [file join $root design $block.tcl]
    }
} message]} {
    puts stderr "design/build.tcl: $message"
    exit 1
}
puts "arotile: built blocks ubc_n, ubc_p and bias"
exit 0
