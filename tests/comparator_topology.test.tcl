source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] studies comparator_topology.tcl]

set runs [file join $matching::root build test comparator_topology]
file delete -force $runs
file mkdir $runs

# stand-in first stage with out given as a function of VS in V, through the
# study's bench
proc stand_in {run output} {
    global runs
    set cells ".subckt stand_in VS OUT VDD params: unit=1n\nbout OUT 0 v = $output\n.ends\n"
    return [topology::trip [file join $runs $run] "stand-in $run" "" $cells \
        [topology::stage_bench tt stand_in] -40m 40m]
}

proc line {slope crossing} {
    return "V(VDD)/2 + $slope * (V(VS) - ($crossing))"
}

harness::case "a falling and a rising stand-in cross at -12.34 and +23.46 mV" {
    foreach crossing {-12.34e-3 23.46e-3} {
        foreach {edge slope} {falling -100 rising 100} {
            harness::near [expr {1000 * $crossing}] [stand_in ${edge}_$crossing [line $slope $crossing]] 1e-4
        }
    }
}
harness::case "of two crossings the first is taken, falling or rising first" {
    foreach {edge sign} {falling 1 rising -1} {
        set output "V(VDD)/2 + $sign * 1000 * (V(VS) + 21.23e-3) * (V(VS) - 17.89e-3)"
        harness::near -21.23 [stand_in two_$edge $output] 1e-3
    }
}
harness::case "crossings just inside the sweep are found, just outside are refused" {
    foreach crossing {-39.98e-3 39.98e-3} {
        harness::near [expr {1000 * $crossing}] [stand_in inside_$crossing [line -100 $crossing]] 1e-4
    }
    foreach crossing {-40.02e-3 40.02e-3} {
        harness::refused {never crosses 1\.0 V} {stand_in outside_$crossing [line -100 $crossing]}
    }
}
harness::case "a flat output is refused" {
    harness::refused {never crosses 1\.0 V} {stand_in flat 0.3}
}
harness::case "a bench that ngspice cannot run is refused" {
    harness::refused {ngspice exited with 1: .*unknown subckt} {
        topology::trip [file join $runs unknown] "unknown stage" "" "" \
            [topology::stage_bench tt nothing] -40m 40m
    }
}

harness::case "a touch of the level is no crossing, a pass through a point on it is" {
    harness::refused {never crosses 1 V} {topology::crossing {-1 0.5 0 1.0 1 0.5} 1}
    harness::refused {never crosses 1 V} {topology::crossing {-1 1.5 0 1.0 1 1.0 2 1.5} 1}
    harness::equal 0 [topology::crossing {-1 1.5 0 1.0 1 1.0 2 0.5} 1]
    harness::near 0.5 [topology::crossing {-1 1.0 0 1.5 1 0.5} 1] 1e-12
}
harness::case "a garbled, short or missing sweep file is refused" {
    set path [file join $runs garbled.txt]
    matching::write_text $path "-4.0e-02 1.5e+00\n-3.995e-02 nan\n"
    harness::refused {unparsed line '-3.995e-02 nan'} {topology::read_sweep $path}
    matching::write_text $path "-4.0e-02 1.5e+00 2.0\n-3.995e-02 1.4\n"
    harness::refused {unparsed line '-4.0e-02 1.5e\+00 2.0'} {topology::read_sweep $path}
    matching::write_text $path "-4.0e-02 1.5e+00\n"
    harness::refused {fewer than two points} {topology::read_sweep $path}
    harness::refused {missing or unreadable file} {topology::read_sweep [file join $runs none.txt]}
}

# ubc_p netlists with one fault each
set built [matching::read_text $topology::netlist]
proc faulty {name pattern replacement} {
    global runs built
    if {![regsub -all -line $pattern $built $replacement text]} {
        error "the fault $name matches nothing in $topology::netlist"
    }
    set path [file join $runs $name.spice]
    matching::write_text $path $text
    return $path
}

harness::case "the short pair changes exactly the two pair lines" {
    harness::equal $built [topology::comparator_cells $topology::netlist]
    set short [split [topology::comparator_cells $topology::netlist {300 1}] \n]
    set changed {}
    foreach old [split $built \n] new $short {
        if {$old ne $new} {
            lappend changed $new
        }
    }
    harness::equal 2 [llength $changed]
    foreach line $changed {
        harness::equal 1 [regexp {^X[AB] .* sky130_fd_pr__pfet_g5v0d10v5 w=300 l=1$} $line]
    }
}
harness::case "a missing ubc_p netlist is refused" {
    harness::refused {missing or unreadable file .*none\.spice} {
        topology::comparator_cells [file join $runs none.spice]
    }
}
harness::case "a netlist without the pair's device lines is refused" {
    set path [faulty no_devices {^X[AB] .* sky130_fd_pr__pfet_g5v0d10v5 w=600 l=2\n} ""]
    harness::refused {cp_p5v_w15_l2_nf20_abba in .* has 0 pfet_g5v0d10v5 device lines} {
        topology::comparator_cells $path
    }
    set path [faulty one_device {^XB .* sky130_fd_pr__pfet_g5v0d10v5 w=600 l=2\n} ""]
    harness::refused {has 1 pfet_g5v0d10v5 device lines} {topology::comparator_cells $path}
}
harness::case "a pair of another size or device is refused" {
    set path [faulty other_size {^(XB .*) w=600 l=2$} {\1 w=600 l=1}]
    harness::refused {is w=600 l=1, not w=600 l=2} {topology::comparator_cells $path}
    set path [faulty other_device {^(XB .*)pfet_g5v0d10v5 (w=600 l=2)$} {\1nfet_g5v0d10v5 \2}]
    harness::refused {unparsed line 'XB .*nfet_g5v0d10v5 w=600 l=2'} {topology::comparator_cells $path}
}
harness::case "a netlist without ubc_p, its pair instance or the pair is refused" {
    set path [faulty no_cell {^\.subckt ubc_p } ".subckt ubc_q "]
    harness::refused {no ubc_p subcircuit} {topology::comparator_cells $path}
    set path [faulty no_instance {^xpair .*$} ""]
    harness::refused {does not instantiate exactly one cp_ pair} {topology::comparator_cells $path}
    set path [faulty no_pair {^\.subckt cp_p5v_w15_l2_nf20_abba } ".subckt cp_other "]
    harness::refused {no cp_p5v_w15_l2_nf20_abba subcircuit} {topology::comparator_cells $path}
}

# 30 % catches a factor of 2 and a swapped sign
harness::case "first stages at tt trip near -5.1 and -11.5 mV" {
    foreach {stage expected} {two_pair -5.1 single_pair -11.5} {
        set trip [topology::stage_trip [file join $runs ${stage}_tt] tt $stage]
        harness::near $expected $trip [expr {0.3 * abs($expected)}]
    }
}

exit [harness::finish]
