#!/usr/bin/env tclsh

namespace eval delta_v {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable zero_celsius 273.15
    variable largest 1.7976931348623157e308

    variable ratio_rule "must be a positive finite number (0.75) or two of them joined by a colon (3:4)"
    variable eta_rule "must be a positive finite number"
    variable temp_rule "must be a finite number above -273.15"

    # COMP1 has NMOS inputs, COMP2 has PMOS inputs
    variable defaults {ratio1 3:4 eta1 1.4 ratio2 4:3 eta2 1.14}
    variable temperatures {27c 27 m40c -40}
}

# expr would read a leading zero as octal and 0x10 as hex, so only plain
# decimals are accepted and they are converted with scan
proc delta_v::decimal {text} {
    variable largest
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        return ""
    }
    scan $text %g value
    if {abs($value) > $largest} {
        return ""
    }
    return $value
}

proc delta_v::positive {value} {
    variable largest
    expr {$value ne "" && $value > 0.0 && $value <= $largest}
}

proc delta_v::parse_ratio {text {name ratio}} {
    variable ratio_rule
    set parts [split $text :]
    if {[llength $parts] == 1} {
        set value [decimal $text]
    } elseif {[llength $parts] == 2} {
        lassign $parts numerator denominator
        set numerator [decimal $numerator]
        set denominator [decimal $denominator]
        if {[positive $numerator] && [positive $denominator]} {
            set value [expr {$numerator / $denominator}]
        } else {
            set value ""
        }
    } else {
        set value ""
    }
    if {![positive $value]} {
        error "bad $name \"$text\": $ratio_rule"
    }
    return $value
}

proc delta_v::parse_eta {text {name eta}} {
    variable eta_rule
    set value [decimal $text]
    if {![positive $value]} {
        error "bad $name \"$text\": $eta_rule"
    }
    return $value
}

proc delta_v::thermal_voltage {temp_c} {
    variable boltzmann
    variable charge
    variable zero_celsius
    variable temp_rule
    set value [decimal $temp_c]
    if {$value eq "" || $value <= -$zero_celsius} {
        error "bad temp_c \"$temp_c\": $temp_rule"
    }
    expr {$boltzmann * ($value + $zero_celsius) / $charge}
}

# dV = eta VT ln(ratio), from "An Active Voltage Doubling Rectifier with
# Unbalanced-Biased Comparators for Piezoelectric Energy Harvesters",
# Section III.B, Equations 4 and 5
proc delta_v::offset_mv {eta ratio temp_c} {
    variable largest
    set eta_value [parse_eta $eta]
    set ratio_value [parse_ratio $ratio]
    set offset [expr {1e3 * $eta_value * [thermal_voltage $temp_c] * log($ratio_value)}]
    if {abs($offset) > $largest} {
        error "offset for eta \"$eta\" and ratio \"$ratio\" is out of range"
    }
    return $offset
}

proc delta_v::parse_options {arguments} {
    variable defaults
    variable ratio_rule
    variable eta_rule
    set options $defaults
    set names [dict keys $defaults]

    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments flag]
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || $name ni $names} {
            error "bad option \"$flag\": must be -ratio1, -eta1, -ratio2 or -eta2"
        }
        set rule [expr {[string match ratio* $name] ? $ratio_rule : $eta_rule}]
        if {[llength $arguments] == 0} {
            error "missing value for $name ($flag): $rule"
        }
        set arguments [lassign $arguments text]
        if {[string match ratio* $name]} {
            parse_ratio $text $name
        } else {
            parse_eta $text $name
        }
        dict set options $name $text
    }
    return $options
}

proc delta_v::report {arguments} {
    variable temperatures
    set options [parse_options $arguments]
    set lines {}
    foreach {label temp_c} $temperatures {
        foreach comparator {1 2} {
            set offset [offset_mv [dict get $options eta$comparator] \
                [dict get $options ratio$comparator] $temp_c]
            lappend lines [format "dv%d_%s_mv = %.2f" $comparator $label $offset]
        }
    }
    return [join $lines \n]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {delta_v::report $::argv} output]} {
        puts stderr "delta_v: $output"
        exit 1
    }
    puts $output
    exit 0
}
