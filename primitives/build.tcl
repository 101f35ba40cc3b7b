set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root

# Magic ends a script that fails with status 0, so every error is caught here
if {[catch {
    package require arotile
    source [file join $root primitives sweep.tcl]
    arotile::set_output [file join $root build]

    # AROTILE_CONFIGS names the configurations to draw, all when unset
    set known {primitives transistors switches matched passives}
    set wanted $known
    if {[info exists env(AROTILE_CONFIGS)]} {
        set wanted $env(AROTILE_CONFIGS)
        if {$wanted eq ""} {
            error "AROTILE_CONFIGS is empty (known: $known)"
        }
        foreach config $wanted {
            if {$config ni $known} {
                error "no configuration $config (known: $known)"
            }
        }
    }

    set built 0
    foreach {cell generator options} $sweep {
        if {[sweep_configuration $cell $generator] in $wanted} {
            arotile::$generator $cell {*}$options
            incr built
        }
    }
} message]} {
    puts stderr "primitives/build.tcl: $message"
    exit 1
}
puts "arotile: built $built sweep cells of [join $wanted {, }]"
exit 0
