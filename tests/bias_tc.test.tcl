set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root studies bias_tc.tcl]

set cases [file join $root tests cases bias_tc]
set runs [file join $root build test bias_tc]
file delete -force $runs
file mkdir $runs
set passives::folder $runs

set coefficients [dict create tc1 {-1.47e-3 -2.47e-3} tc2 2.7e-6 tnom 25]
set fixture [matching::read_text [file join $cases bias.spice]]

# By hand, with tc2 = 2.7e-6: at 85 C the factors are 1 - 0.0882 + 0.00972
# = 0.92152 and 1 - 0.1482 + 0.00972 = 0.86152, at -40 C they are
# 1 + 0.09555 + 0.0114075 = 1.1069575 and 1 + 0.16055 + 0.0114075 = 1.1719575.
set expected {
    -1.47e-3 ff_hot  0.92152   {9.2152 23.038 36.8608}
    -1.47e-3 ss_cold 1.1069575 {11.069575 27.6739375 44.2783}
    -2.47e-3 ff_hot  0.86152   {8.6152 21.538 34.4608}
    -2.47e-3 ss_cold 1.1719575 {11.719575 29.2989375 46.8783}
}

harness::case "the factor by hand, above and below 25 C" {
    foreach {tc1 corner factor lengths} $expected {
        harness::near $factor [bias_tc::factor $coefficients $tc1 $corner] 1e-12
    }
}
harness::case "every res_xhigh_po length scaled and read back, above and below 25 C" {
    harness::equal {10 25 40} [bias_tc::lengths $fixture]
    foreach {tc1 corner factor lengths} $expected {
        set path [file join $cases bias.spice]
        harness::equal $lengths [bias_tc::lengths [bias_tc::study_bias $path $coefficients $tc1 $corner]]
    }
}
harness::case "lines without res_xhigh_po are left as they were" {
    set scaled [split [bias_tc::scale $fixture 0.92152] \n]
    set original [split $fixture \n]
    harness::equal [llength $original] [llength $scaled]
    set changed {}
    foreach before $original after $scaled {
        if {$before ne $after} {
            lappend changed $after
        }
    }
    harness::equal [list \
        "XR1 A J1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=9.2152" \
        "XSEG J1 J2 SUB sky130_fd_pr__res_xhigh_po_1p41 l=23.038" \
        "xplain J2 B SUB sky130_fd_pr__res_xhigh_po w=0.35 l=36.8608 mult=1"] $changed
}
harness::case "the control is the netlist as drawn" {
    harness::equal $fixture [bias_tc::study_bias [file join $cases bias.spice] $coefficients none tt]
}
harness::case "a netlist without res_xhigh_po is refused, scaled or not" {
    set path [file join $cases no_xhigh.spice]
    harness::refused {no res_xhigh_po line} {bias_tc::study_bias $path $coefficients -1.47e-3 tt}
    harness::refused {no res_xhigh_po line} {bias_tc::study_bias $path $coefficients none tt}
}
harness::case "a garbled, missing or doubled length is refused" {
    harness::refused {garbled length on 'XR2 J1 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=10u'} {
        bias_tc::study_bias [file join $cases garbled_length.spice] $coefficients -1.47e-3 ff_hot
    }
    foreach line {
        "XR1 A B SUB sky130_fd_pr__res_xhigh_po_0p35 l="
        "XR1 A B SUB sky130_fd_pr__res_xhigh_po_0p35 l=-10"
        "XR1 A B SUB sky130_fd_pr__res_xhigh_po_0p35 l={len}"
    } {
        harness::refused {garbled length} {bias_tc::scale $line 0.9}
    }
    foreach line {
        "XR1 A B SUB sky130_fd_pr__res_xhigh_po_0p35 w=0.35"
        "XR1 A B SUB sky130_fd_pr__res_xhigh_po_0p35 l=10 l=12"
    } {
        harness::refused {without exactly one length} {bias_tc::scale $line 0.9}
    }
}
harness::case "a missing netlist is refused" {
    harness::refused {missing or unreadable file} {
        bias_tc::study_bias [file join $cases nokit.spice] $coefficients -1.47e-3 tt
    }
}

harness::case "R is the one device on NS, and its copy follows it" {
    set line [bias_tc::core_resistor $fixture]
    harness::equal "xload NS GND GND xres_fixture" $line
    harness::equal "ecopy copy_ns 0 xbias.ns 0 1\nxcopy copy_ns 0 0 xres_fixture\n" \
        [bias_tc::copy_of_resistor $line]
    harness::refused {0 devices with NS} {bias_tc::core_resistor [string map {" NS " " NX "} $fixture]}
    harness::refused {2 devices with NS} {
        bias_tc::core_resistor [string map {"xtail A PG" "xtail NS PG"} $fixture]
    }
    harness::refused {no bias subcircuit} {bias_tc::core_resistor [string map {"subckt bias" "subckt other"} $fixture]}
    harness::refused {no res_xhigh_po line} {
        bias_tc::core_resistor [matching::read_text [file join $cases no_xhigh.spice]]
    }
    harness::refused {cannot follow} {bias_tc::copy_of_resistor "xload NS VDD GND xres_fixture"}
}

# Two 10 um lines at 85 C: the scaled netlist against the body taken to
# 85 C by passives::corrected. The card's 0.0592 um offset in each line's
# length stays unscaled, so the two differ by 0.0592 (1 - 0.92152) / 9.94
# of the body, 0.05 %.
harness::case "a scaled line simulates as passives::corrected predicts" {
    set netlist ".subckt stand_in A B SUB
XR1 A J1 SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
XR2 J1 B SUB sky130_fd_pr__res_xhigh_po_0p35 l=10
.ends
"
    set header [passives::combined_header tt 85]
    set drawn [passives::resistance drawn $header stand_in $netlist]
    set scaled [passives::resistance scaled $header stand_in [bias_tc::scale $netlist 0.92152]]
    set card [passives::card [passives::kit combined]]
    set predicted [passives::corrected $card $netlist $drawn 85 -1.47e-3 85]
    harness::near 0 [expr {($scaled - $predicted) / $predicted}] 1e-3
    harness::equal 1 [expr {$scaled < 0.95 * $drawn}]
}

harness::case "the project's rows, just past and just inside each limit" {
    set rows [bias_tc::read_rows $bias_tc::limit_files]
    foreach {figure corner inside outside} {
        bias.ratio_n_pct tt      1.9999 2.0001
        bias.ratio_n_pct ss_cold -1.9999 -2.0001
        bias.ratio_p_pct ff_hot  1.9999 2.0001
        bias.ratio_p_pct tt      -1.9999 -2.0001
        bias.wake_ir_v   tt      0.9499 0.9501
        bias.wake_ir_v   ss_cold 0.9999 1.0001
        bias.wake_ir_v   ff_hot  0.7999 0.8001
        quiescent.iq_ua  tt      1.9999 2.0001
        quiescent.iq_ua  ss_cold 1.9999 2.0001
        quiescent.iq_ua  ff_hot  1.9999 2.0001
    } {
        lassign [bias_tc::limit $rows $figure $corner] name min max
        harness::equal 1 [bias_tc::within $inside $min $max]
        harness::equal 0 [bias_tc::within $outside $min $max]
    }
    harness::equal {wake_ir_ss_cold {} 1.0} [bias_tc::limit $rows bias.wake_ir_v ss_cold]
    harness::equal {ratio_p -2 2} [bias_tc::limit $rows bias.ratio_p_pct ff_hot]
}
harness::case "a limit is inclusive, and a value that is not a number is refused" {
    harness::equal 1 [bias_tc::within 2 -2 2]
    harness::equal 1 [bias_tc::within -2 -2 2]
    harness::equal 1 [bias_tc::within 0.8 "" 0.8]
    harness::refused {'nan' is not a number} {bias_tc::within nan "" 2}
    harness::refused {'' is not a number} {bias_tc::within "" "" 2}
}
harness::case "rows of a file: a comment after a bound, corners, one row a corner" {
    set rows [bias_tc::read_rows [list [file join $cases limits.toml]]]
    harness::equal {ratio -2 2} [bias_tc::limit $rows bias.ratio_pct ff_hot]
    harness::equal {wake_tt {} 0.95} [bias_tc::limit $rows bias.wake_v tt]
    harness::equal {wake_cold_again {} 0.9} [bias_tc::limit $rows bias.wake_v ff_hot]
    harness::refused {2 rows hold bias.wake_v at ss_cold} {bias_tc::limit $rows bias.wake_v ss_cold}
    harness::refused {0 rows hold bias.nokit at tt} {bias_tc::limit $rows bias.nokit tt}
}
harness::case "a garbled bound or a missing limits file is refused" {
    harness::refused {garbled max "two"} {bias_tc::read_rows [list [file join $cases garbled.toml]]}
    harness::refused {missing or unreadable file} {bias_tc::read_rows [list [file join $cases nokit.toml]]}
}

proc run {args} {
    return [dict merge [dict create case none corner tt bench quiescent names iq_ua \
        result [dict create status 0 log "" figures [dict create iq_ua 0.5]]] $args]
}
harness::case "a failed run, a missing figure and a garbled figure are refused" {
    harness::equal 0.5 [dict get [bias_tc::figures [list [run]]] none tt iq_ua]
    harness::refused {could not be made: no ngspice} {bias_tc::figures [list [run error "no ngspice"]]}
    harness::refused {ngspice exited with 1} {
        bias_tc::figures [list [run result [dict create status 1 log "error: no op" figures {}]]]
    }
    harness::refused {no iq_ua in the log} {
        bias_tc::figures [list [run result [dict create status 0 log "" figures {}]]]
    }
    harness::refused {not a number} {
        bias_tc::figures [list [run result [dict create status 0 log "" figures {iq_ua nan}]]]
    }
}
harness::case "IR that is not positive is refused" {
    set ir [run bench ir names {ns_v ir_na} result [dict create status 0 log "" figures {ns_v 0.08 ir_na 60}]]
    harness::near 1.3333333 [dict get [bias_tc::figures [list $ir]] none tt r_mohm] 1e-6
    dict set ir result figures ir_na -60
    harness::refused {IR reads -60 nA} {bias_tc::figures [list $ir]}
}
harness::case "runs through the workers: one that prints its figure, one that stops" {
    set good [run folder [file join $runs good] cells "" body "r1 a 0 1k
v1 a 0 1
.control
op
let iq_ua = -1e6 * i(v1)
echo \"iq_ua = \$&iq_ua\"
.endc
.end
"]
    set stopped [dict merge $good [dict create folder [file join $runs stopped] corner ff_hot \
        body [string map {"op\n" "op\nquit 1\n"} [dict get $good body]]]]
    set results [bias_tc::run_all [list $good $stopped]]
    harness::equal 2 [llength $results]
    foreach result $results {
        if {[dict get $result corner] eq "tt"} {
            set passed $result
        }
    }
    harness::near 1000 [dict get [bias_tc::figures [list $passed]] none tt iq_ua] 1e-6
    harness::refused {run none ff_hot quiescent: ngspice exited with 1} {bias_tc::figures $results}
}

exit [harness::finish]
