set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root

# Magic ends a script that fails with status 0, so every error is caught here
if {[catch {
    package require arotile
    source [file join $root primitives sweep.tcl]
    arotile::set_output [file join $root build]
    foreach {cell generator options} $sweep {
        arotile::$generator $cell {*}$options
    }
} message]} {
    puts stderr "primitives/build.tcl: $message"
    exit 1
}
puts "arotile: built [expr {[llength $sweep] / 3}] sweep cells"
exit 0
