# Option parsing and range checks. Nothing here needs Magic, so the unit
# tests can load it in tclsh as well.

proc arotile::refuse {generator message} {
    return -code error -errorcode {AROTILE REFUSED} "$generator: $message"
}

proc arotile::nm {microns} {
    return [expr {int(round($microns * 1000.0))}]
}

proc arotile::um {nm} {
    return [format %.3f [expr {$nm / 1000.0}]]
}

proc arotile::check_cell_name {generator name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]{0,63}$} $name]} {
        arotile::refuse $generator "cell name '$name' is not a letter followed by up to 63 letters, digits or underscores"
    }
}

# spec: option kind default extra, where extra is {min max unit} for length,
# {min max} for integer and the allowed values for choice. A text option is
# checked by its generator. An empty default means that the option is
# optional.
proc arotile::parse_options {generator spec arguments} {
    set options [dict create]
    set allowed {}
    foreach {option kind default extra} $spec {
        lappend allowed $option
        dict set options $option $default
    }

    set given {}
    set count [llength $arguments]
    for {set index 0} {$index < $count} {incr index 2} {
        set option [lindex $arguments $index]
        if {[string index $option 0] ne "-"} {
            arotile::refuse $generator "expected an option, got '$option' (options: [join $allowed {, }])"
        }
        if {$option ni $allowed} {
            arotile::refuse $generator "unknown option $option (options: [join $allowed {, }])"
        }
        if {$index + 1 >= $count} {
            arotile::refuse $generator "option $option has no value"
        }
        if {$option in $given} {
            arotile::refuse $generator "option $option is given twice"
        }
        lappend given $option
        dict set options $option [lindex $arguments [expr {$index + 1}]]
    }

    foreach {option kind default extra} $spec {
        set value [dict get $options $option]
        if {$value eq "" && $option ni $given} {
            continue
        }
        switch -- $kind {
            length {
                lassign $extra low high unit
                arotile::check_length $generator $option $value $low $high
            }
            integer {
                lassign $extra low high
                # string is integer takes 0x10 and " 10", and expr reads 010 as octal
                if {![regexp {^(0|-?[1-9][0-9]*)$} $value]} {
                    arotile::refuse $generator "$option '$value' is not a decimal integer (allowed $low to $high)"
                }
                if {$value < $low || $value > $high} {
                    arotile::refuse $generator "$option $value is out of range (allowed $low to $high)"
                }
            }
            boolean {
                if {$value ni {0 1}} {
                    arotile::refuse $generator "$option '$value' is not 0 or 1"
                }
            }
            choice {
                if {$value ni $extra} {
                    arotile::refuse $generator "$option '$value' is not one of [join $extra {, }]"
                }
            }
            box {
                if {[llength $value] != 4} {
                    arotile::refuse $generator "$option '$value' is not four coordinates x1 y1 x2 y2 in um"
                }
                foreach coordinate $value {
                    if {![arotile::is_number $coordinate] || ![arotile::on_grid $coordinate]} {
                        arotile::refuse $generator "$option '$value' holds '$coordinate', which is not a number on the 0.005 um grid"
                    }
                }
                lassign $value x1 y1 x2 y2
                if {$x2 <= $x1 || $y2 <= $y1} {
                    arotile::refuse $generator "$option '$value' is empty (allowed: x2 > x1 and y2 > y1)"
                }
            }
            name {
                if {![regexp {^[A-Za-z][A-Za-z0-9_]{0,63}$} $value]} {
                    arotile::refuse $generator "$option '$value' is not a cell name"
                }
            }
            text {
            }
            default {
                error "arotile: option kind $kind of $option is not known"
            }
        }
    }
    return $options
}

# plain decimals only: Tcl would also take inf, nan and 0x10 as doubles
proc arotile::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc arotile::on_grid {microns} {
    set scaled [expr {$microns * 1000.0}]
    set rounded [expr {round($scaled)}]
    if {abs($scaled - $rounded) > 1e-6} {
        return 0
    }
    return [expr {$rounded % [arotile::rule grid] == 0}]
}

# bounds in um, inclusive; without bounds only the number and grid are checked
proc arotile::check_length {generator option value low high} {
    set allowed [expr {$low eq "" ? "" : " (allowed $low to $high um)"}]
    if {![arotile::is_number $value]} {
        arotile::refuse $generator "$option '$value' is not a number$allowed"
    }
    if {$low ne "" && ($value < $low || $value > $high)} {
        arotile::refuse $generator "$option $value is out of range$allowed"
    }
    if {![arotile::on_grid $value]} {
        arotile::refuse $generator "$option $value is not on the 0.005 um grid$allowed"
    }
}
