source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] studies passives.tcl]

set passives::folder [file join $matching::root build test passives]
file delete -force $passives::folder
file mkdir $passives::folder

harness::case "resistance of a 1 kOhm and a 2 kOhm stand-in, either first" {
    foreach {first second} {1k 2k 2k 1k} {
        set values {}
        foreach value [list $first $second] {
            lappend values [passives::resistance r_$value [matching::header tt] stand_in \
                ".subckt stand_in A B SUB\nr1 A B $value\n.ends\n"]
        }
        harness::near [expr {$first eq "1k" ? 1000 : 2000}] [lindex $values 0] 1e-6
        harness::near [expr {$second eq "1k" ? 1000 : 2000}] [lindex $values 1] 1e-6
    }
}
harness::case "capacitance of a 1 pF stand-in" {
    set farad [passives::capacitance c_1p stand_in ".subckt stand_in TOP BOT\nc1 TOP BOT 1p\n.ends\n"]
    harness::near 1e-12 $farad 1e-18
}
harness::case "an open stand-in gives no resistance" {
    harness::refused {ngspice exited|not a number|no ohm} {
        passives::resistance r_open [matching::header tt] stand_in ".subckt stand_in A B SUB\n.ends\n"
    }
}
harness::case "a missing cell gives no capacitance" {
    harness::refused {ngspice exited|no farad} {passives::capacitance c_missing stand_in ""}
}
harness::case "the sweep's resistors and capacitors are found, an unknown generator is refused" {
    foreach generator {xres hres mimcap} {
        harness::equal 1 [expr {[llength [passives::cells $generator]] >= 1}]
    }
    harness::refused {the sweep has no nokit cell} {passives::cells nokit}
}

harness::case "the card's coefficients, with tc1 at the nominal sheet" {
    set card [passives::card [passives::kit combined]]
    harness::near -1.47e-3 [dict get $card body_tc1] 1e-12
    harness::near -2.47e-3 [dict get $card card_tc1] 1e-12
    harness::near 2.7e-6 [dict get $card body_tc2] 1e-15
    harness::near -4.3e-4 [dict get $card head_tc1] 1e-12
    harness::near -1.3e-5 [dict get $card head_tc2] 1e-15
    harness::equal 2 [dict get $card heads_per_line]
}

# Two 0.35 um lines simulated at 2000 Ohm and 27 C have four heads of
# 188.2 / (0.35 - 0.056 - 0.0672 * 0.34 + 1.41) = 111.9470 Ohm, 447.3798 Ohm
# at 27 C (factor 0.999088), which leaves 1552.6202 Ohm of body. At -40 C
# and tc1 -2.47e-3 the factors are 1.1719575 (body) and 0.973025 (heads), at
# 85 C and tc1 -1.47e-3 they are 0.92152 and 0.9274.
harness::case "two lines taken to -40 C and 85 C by hand" {
    set card [passives::card [passives::kit combined]]
    set netlist ".subckt stand_in A B SUB
XR1 A J1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
XR2 J1 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends
"
    harness::near 447.7882 [passives::heads $card $netlist] 1e-3
    harness::near 2255.3140 [passives::corrected $card $netlist 2000 27 -2.47e-3 -40] 1e-3
    harness::near 1846.0493 [passives::corrected $card $netlist 2000 27 -1.47e-3 85] 1e-3
}
harness::case "heads of a 0.35 um and a 5.73 um line, either first" {
    set card [passives::card [passives::kit combined]]
    foreach {first second} {0p35 5p73 5p73 0p35} {
        set netlist "XR1 A J1 SUB sky130_fd_pr__res_xhigh_po_$first l=10
XR2 J1 B SUB sky130_fd_pr__res_xhigh_po_$second l=10"
        harness::near 277.0279 [passives::heads $card $netlist] 1e-3
    }
}
harness::case "a value just above its heads at 27 C is split, one just below is refused" {
    set card [passives::card [passives::kit combined]]
    set netlist "XR1 A B SUB sky130_fd_pr__res_xhigh_po_0p35 l=1"
    passives::corrected $card $netlist 223.70 27 -1.47e-3 27
    harness::refused {the heads reach the simulated 223.68 Ohm} {
        passives::corrected $card $netlist 223.68 27 -1.47e-3 27
    }
}
harness::case "a netlist without a resistor line or with another line is refused" {
    set card [passives::card [passives::kit combined]]
    harness::refused {no res_xhigh_po lines} {passives::heads $card ".subckt stand_in A B SUB\n.ends\n"}
    harness::refused {unparsed line 'XR1 A B SUB sky130_fd_pr__res_high_po_0p35 l=10'} {
        passives::heads $card ".subckt stand_in A B SUB\nXR1 A B SUB sky130_fd_pr__res_high_po_0p35 l=10\n.ends\n"
    }
}
harness::case "an unknown temperature is refused" {
    harness::refused {unknown temperature 'hot'} {passives::factor -1.47e-3 2.7e-6 25 hot}
    harness::refused {unknown temperature ''} {passives::combined_header tt ""}
    harness::refused {unknown temperature '85C'} {passives::ngspice_header 85C}
}
harness::case "a missing or garbled card and a missing ngspice library are refused" {
    harness::refused {missing or unreadable file} {
        passives::card [file join $passives::folder nokit]
    }
    set kit [file join $passives::folder garbled]
    file mkdir [file join $kit continuous]
    foreach name {models_resistors.spice parameters_res_nom.spice} {
        set text [matching::read_text [file join [passives::kit combined] continuous $name]]
        if {$name eq "models_resistors.spice"} {
            regsub -line {^\.model resbody .*$} $text "" text
        }
        matching::write_text [file join $kit continuous $name] $text
    }
    harness::refused {no \.model resbody} {passives::card $kit}

    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [file join $passives::folder nokit]
    set failed [catch {passives::ngspice_header 27} message]
    set env(PDK_ROOT) $saved
    harness::equal 1 $failed
    harness::equal 1 [regexp {no model file} $message]
}
harness::case "the combined kit leaves the body's coefficients out" {
    set netlist ".subckt stand_in A B SUB\nXR1 A B SUB sky130_fd_pr__res_xhigh_po_0p35 l=87.5\n.ends\n"
    set cold [passives::resistance line_cold [passives::combined_header tt -40] stand_in $netlist]
    set hot [passives::resistance line_hot [passives::combined_header tt 85] stand_in $netlist]
    harness::near 0 [expr {($cold - $hot) / $hot}] 1e-4
}

exit [harness::finish]
