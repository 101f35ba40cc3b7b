source tests/harness.tcl
source scripts/delta_v.tcl

set ratio_rule {must be a positive finite number \(0\.75\) or two of them joined by a colon \(3:4\)}
set eta_rule {must be a positive finite number}
set bad_ratios {0 0.0 0:4 -0.75 -3:4 3:-4 abc 3: :4 3:0 nan inf 0x10 {} 3:4:5 1e309 1e200:1e-200 { 0.75}}
set bad_etas {0 0.0 -1.4 abc nan inf 0x10 {} 1e309 1.4:1}

proc quote {text} {
    regsub -all {[][\\.*+?(){}^$|]} $text {\\&}
}

proc run_script {args} {
    harness::run_script scripts/delta_v.tcl {*}$args
}

proc expect_refused {pattern args} {
    lassign [run_script {*}$args] status output
    harness::equal 1 $status
    if {![regexp -- $pattern $output]} {
        error "the output '$output' does not match /$pattern/"
    }
}

proc expected_mv {eta ratio temp_c} {
    expr {1e3 * $eta * 1.380649e-23 * ($temp_c + 273.15) / 1.602176634e-19 * log($ratio)}
}

# paper values
harness::case "thermal voltage at 27 C" {
    harness::near 25.865e-3 [delta_v::thermal_voltage 27] 0.001e-3
}

harness::case "thermal voltage at -40 C" {
    harness::near 20.091e-3 [delta_v::thermal_voltage -40] 0.001e-3
}

harness::case "COMP1 offset at 27 C matches -10.5 mV" {
    harness::near -10.5 [delta_v::offset_mv 1.4 3:4 27] 0.1
}

harness::case "COMP2 offset at 27 C matches +8.5 mV" {
    harness::near 8.5 [delta_v::offset_mv 1.14 4:3 27] 0.1
}

harness::case "COMP1 offset at -40 C" {
    set cold [delta_v::offset_mv 1.4 3:4 -40]
    harness::near -8.1 $cold 0.1
    if {abs($cold) >= abs([delta_v::offset_mv 1.4 3:4 27])} {
        error "magnitude $cold mV at -40 C is not below the 27 C value"
    }
}

harness::case "COMP2 offset at -40 C" {
    set cold [delta_v::offset_mv 1.14 4:3 -40]
    harness::near 6.6 $cold 0.1
    if {abs($cold) >= abs([delta_v::offset_mv 1.14 4:3 27])} {
        error "magnitude $cold mV at -40 C is not below the 27 C value"
    }
}

# inverted ratios
harness::case "COMP1 with 4:3 flips sign" {
    set normal [delta_v::offset_mv 1.4 3:4 27]
    set inverted [delta_v::offset_mv 1.4 4:3 27]
    if {$inverted <= 0} {
        error "expected a positive offset, got $inverted"
    }
    harness::near [expr {-$normal}] $inverted 1e-9
}

harness::case "COMP2 with 3:4 flips sign" {
    set normal [delta_v::offset_mv 1.14 4:3 27]
    set inverted [delta_v::offset_mv 1.14 3:4 27]
    if {$inverted >= 0} {
        error "expected a negative offset, got $inverted"
    }
    harness::near [expr {-$normal}] $inverted 1e-9
}

# ratio text
harness::case "ratio 3:4 equals 0.75" {
    harness::near 0.75 [delta_v::parse_ratio 3:4] 1e-15
    harness::near [delta_v::offset_mv 1.4 0.75 27] [delta_v::offset_mv 1.4 3:4 27] 1e-12
}

harness::case "ratio with a leading zero is decimal" {
    harness::near 10.0 [delta_v::parse_ratio 010] 0
    harness::near 0.8 [delta_v::parse_ratio 08:010] 1e-15
}

harness::case "ratio of exactly 1 gives 0 mV" {
    harness::near 0.0 [delta_v::offset_mv 1.4 1 27] 0
    harness::near 0.0 [delta_v::offset_mv 1.14 3:3 -40] 0
}

# limits
harness::case "ratio 1e-9 accepted" {
    harness::near [expected_mv 1.4 1e-9 27] [delta_v::offset_mv 1.4 1e-9 27] 1e-9
}

harness::case "ratio 1e308 accepted" {
    harness::near [expected_mv 1.4 1e308 27] [delta_v::offset_mv 1.4 1e308 27] 1e-9
}

harness::case "eta 1e-9 accepted" {
    harness::near [expected_mv 1e-9 0.75 27] [delta_v::offset_mv 1e-9 3:4 27] 1e-15
}

harness::case "eta 1e300 accepted" {
    set offset [delta_v::offset_mv 1e300 3:4 27]
    harness::near 1.0 [expr {$offset / [expected_mv 1e300 0.75 27]}] 1e-12
}

harness::case "offset overflow refused" {
    harness::refused {offset for eta "1e308" and ratio "1e-300" is out of range} {
        delta_v::offset_mv 1e308 1e-300 27
    }
}

harness::case "temperature -273.15 C refused" {
    harness::refused {bad temp_c "-273\.15": must be a finite number above -273\.15} {
        delta_v::offset_mv 1.4 3:4 -273.15
    }
}

harness::case "temperature -273.16 C refused" {
    harness::refused {bad temp_c "-273\.16": must be a finite number above -273\.15} {
        delta_v::offset_mv 1.4 3:4 -273.16
    }
}

harness::case "temperature -273.14 C accepted" {
    harness::near [expected_mv 1.4 0.75 -273.14] [delta_v::offset_mv 1.4 3:4 -273.14] 1e-12
}

foreach temp_c {abc nan inf 0x10 {}} {
    harness::case "temperature \"$temp_c\" refused" {
        harness::refused "bad temp_c \"[quote $temp_c]\": must be a finite number" {
            delta_v::offset_mv 1.4 3:4 $temp_c
        }
    }
}

# refused through the procs
foreach ratio $bad_ratios {
    harness::case "ratio \"$ratio\" refused by offset_mv" {
        harness::refused "^bad ratio \"[quote $ratio]\": $ratio_rule\$" {
            delta_v::offset_mv 1.4 $ratio 27
        }
    }
}

foreach eta $bad_etas {
    harness::case "eta \"$eta\" refused by offset_mv" {
        harness::refused "^bad eta \"[quote $eta]\": $eta_rule\$" {
            delta_v::offset_mv $eta 3:4 27
        }
    }
}

foreach option {ratio1 eta1 ratio2 eta2} {
    harness::case "missing value for -$option refused by parse_options" {
        set rule [expr {[string match ratio* $option] ? $ratio_rule : $eta_rule}]
        harness::refused "^missing value for $option \\(-$option\\): $rule\$" {
            delta_v::parse_options [list -$option]
        }
    }
}

harness::case "unknown option refused by parse_options" {
    harness::refused {^bad option "-ratio3": must be -ratio1, -eta1, -ratio2 or -eta2$} {
        delta_v::parse_options {-ratio3 3:4}
    }
}

# refused through the command
foreach option {ratio1 ratio2} {
    foreach ratio $bad_ratios {
        harness::case "command -$option \"$ratio\" refused" {
            expect_refused "bad $option \"[quote $ratio]\": $ratio_rule" -$option $ratio
        }
    }
}

foreach option {eta1 eta2} {
    foreach eta $bad_etas {
        harness::case "command -$option \"$eta\" refused" {
            expect_refused "bad $option \"[quote $eta]\": $eta_rule" -$option $eta
        }
    }
}

foreach option {ratio1 eta1 ratio2 eta2} {
    harness::case "command -$option without a value refused" {
        set rule [expr {[string match ratio* $option] ? $ratio_rule : $eta_rule}]
        expect_refused "missing value for $option \\(-$option\\): $rule" -ratio1 3:4 -$option
    }
}

harness::case "command with an unknown option refused" {
    expect_refused {bad option "-temp": must be -ratio1, -eta1, -ratio2 or -eta2} -temp 27
}

harness::case "command with a stray argument refused" {
    expect_refused {bad option "3:4": must be -ratio1, -eta1, -ratio2 or -eta2} 3:4
}

# command output
harness::case "command prints exactly the four offsets" {
    lassign [run_script] status output
    harness::equal 0 $status
    set names {}
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (-?[0-9]+\.[0-9]{2})$} $line -> name value]} {
            error "line '$line' is not 'name = value'"
        }
        lappend names $name
        dict set values $name $value
    }
    harness::equal {dv1_27c_mv dv2_27c_mv dv1_m40c_mv dv2_m40c_mv} $names
    harness::near -10.5 [dict get $values dv1_27c_mv] 0.1
    harness::near 8.5 [dict get $values dv2_27c_mv] 0.1
    harness::near -8.1 [dict get $values dv1_m40c_mv] 0.1
    harness::near 6.6 [dict get $values dv2_m40c_mv] 0.1
}

harness::case "command options change the offsets" {
    lassign [run_script -ratio1 4:3 -eta1 1.4 -ratio2 0.75 -eta2 1.14] status output
    harness::equal 0 $status
    harness::equal [join {
        "dv1_27c_mv = 10.42" "dv2_27c_mv = -8.48"
        "dv1_m40c_mv = 8.09" "dv2_m40c_mv = -6.59"
    } \n] $output
}

harness::case "command with ratio 1 prints 0.00" {
    lassign [run_script -ratio1 1 -ratio2 3:3] status output
    harness::equal 0 $status
    set lines [split $output \n]
    harness::equal 4 [llength $lines]
    foreach line $lines {
        if {![string match "* = 0.00" $line]} {
            error "line '$line' is not zero"
        }
    }
}

exit [harness::finish]
