source [file join [file dirname [info script]] harness.tcl]

set hand_nfet_kohm_um 3.6
set hand_pfet_kohm_um [expr {53.0 * 230 / 1000}]

# run one point in its own folder and return its figures
proc simulate {netlist run} {
    if {[catch {
        exec [info nameofexecutable] scripts/sim_point.tcl -run test_$run $netlist 2>@1
    } output]} {
        error [string trim $output]
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    foreach key {ron_ohm ron_w_kohm_um} {
        if {![dict exists $figures $key] || ![string is double -strict [dict get $figures $key]]} {
            error "no $key in the output: $output"
        }
    }
    puts "  $run: ron_ohm = [dict get $figures ron_ohm], ron_w_kohm_um = [dict get $figures ron_w_kohm_um]"
    return $figures
}

# run with one environment variable changed or removed
proc with_env {name value script} {
    global env
    set saved [array get env $name]
    if {$value eq ""} {
        unset -nocomplain env($name)
    } else {
        set env($name) $value
    }
    set code [catch {uplevel 1 $script} result]
    unset -nocomplain env($name)
    array set env $saved
    return -code $code $result
}

# sweep points
harness::case nfet_sweep_point {
    set figures [simulate build/spice/n5v_w2_l050_nf2_ring.spice n5v_sweep]
    harness::near $hand_nfet_kohm_um [dict get $figures ron_w_kohm_um] [expr {0.25 * $hand_nfet_kohm_um}]
}
harness::case pfet_sweep_point {
    set figures [simulate build/spice/p5v_w2_l050_nf2_ring.spice p5v_sweep]
    harness::near $hand_pfet_kohm_um [dict get $figures ron_w_kohm_um] [expr {0.30 * $hand_pfet_kohm_um}]
}
harness::case native_sweep_point {
    set figures [simulate build/spice/nvt_w2_l090_nf2_ring.spice nvt_sweep]
    if {!([dict get $figures ron_ohm] > 0)} {
        error "Ron [dict get $figures ron_ohm] is not positive"
    }
}
harness::case pfet_switch_230um {
    set figures [simulate tests/cases/pfet_switch_230um.spice pfet_switch_230um]
    harness::near $hand_pfet_kohm_um [dict get $figures ron_w_kohm_um] [expr {0.30 * $hand_pfet_kohm_um}]
}

# edges of the sweep: widest finger, most fingers, longest gate. A gate 40
# times longer than 0.5 um is taken as 40 times the resistance.
foreach {case cell hand tolerance} [list \
    nfet_edge_w100  n5v_w100_l050_nf2_ring $hand_nfet_kohm_um                 0.25 \
    pfet_edge_w100  p5v_w100_l050_nf2_ring $hand_pfet_kohm_um                 0.30 \
    nfet_edge_nf400 n5v_w26p84_nf400_ring  $hand_nfet_kohm_um                 0.25 \
    nfet_edge_l20   n5v_w042_l20_nf2       [expr {40 * $hand_nfet_kohm_um}] 0.30 \
    pfet_edge_l20   p5v_w042_l20_nf2       [expr {40 * $hand_pfet_kohm_um}] 0.30] {
    harness::case $case {
        set figures [simulate build/spice/$cell.spice $case]
        harness::near $hand [dict get $figures ron_w_kohm_um] [expr {$tolerance * $hand}]
    }
}
foreach {case cell} {native_edge_w100 nvt_w100_l050_nf2_ring native_edge_l0905 nvt_w042_l0905_nf2} {
    harness::case $case {
        set figures [simulate build/spice/$cell.spice $case]
        if {!([dict get $figures ron_ohm] > 0)} {
            error "Ron [dict get $figures ron_ohm] is not positive"
        }
    }
}

# the 1200 um switch array sweep point, two lines of 600 um
harness::case switch_1200um {
    set figures [simulate build/spice/sw_n5v_w25_l050_nf24_c2.spice switch_1200um]
    harness::near $hand_nfet_kohm_um [dict get $figures ron_w_kohm_um] [expr {0.25 * $hand_nfet_kohm_um}]
}

# width per line
harness::case nfet_one_line_1200um {
    set message [harness::refused {valid modelname} {
        simulate tests/cases/nfet_one_line_1200um.spice nfet_one_line_1200um
    }]
    puts "  nfet_one_line_1200um: [lindex [split $message \n] 0]"
}
harness::case nfet_two_lines_1200um {
    set figures [simulate tests/cases/nfet_two_lines_1200um.spice nfet_two_lines_1200um]
    harness::near $hand_nfet_kohm_um [dict get $figures ron_w_kohm_um] [expr {0.25 * $hand_nfet_kohm_um}]
}
harness::case pfet_one_line_4um_nf2 {
    set message [harness::refused {Pclm} {
        simulate tests/cases/pfet_one_line_4um_nf2.spice pfet_one_line_4um_nf2
    }]
    puts "  pfet_one_line_4um_nf2: [lindex [split $message \n] 0]"
}
harness::case pfet_two_fingers_4um {
    set figures [simulate tests/cases/pfet_two_fingers_4um.spice pfet_two_fingers_4um]
    harness::near $hand_pfet_kohm_um [dict get $figures ron_w_kohm_um] [expr {0.30 * $hand_pfet_kohm_um}]
}
harness::case nvt_one_line_150um {
    set message [harness::refused {valid modelname} {
        simulate tests/cases/nvt_one_line_150um.spice nvt_one_line_150um
    }]
    puts "  nvt_one_line_150um: [lindex [split $message \n] 0]"
}
harness::case nvt_two_lines_150um {
    set figures [simulate tests/cases/nvt_two_lines_150um.spice nvt_two_lines_150um]
    if {!([dict get $figures ron_ohm] > 0)} {
        error "Ron [dict get $figures ron_ohm] is not positive"
    }
}

# bad netlists
harness::case missing_netlist {
    harness::refused {missing or unreadable} {
        simulate build/spice/no_such_cell.spice missing_netlist
    }
}
harness::case no_subckt {
    harness::refused {no \.subckt line} {
        simulate tests/cases/garbled_no_subckt.spice no_subckt
    }
}
harness::case wrong_ports {
    harness::refused {expected exactly 'D G S B'} {
        simulate tests/cases/garbled_wrong_ports.spice wrong_ports
    }
}
harness::case no_width {
    harness::refused {has no w=} {
        simulate tests/cases/garbled_no_width.spice no_width
    }
}
harness::case no_device {
    harness::refused {no device line} {
        simulate tests/cases/garbled_no_device.spice no_device
    }
}

# environment
harness::case unknown_kit {
    with_env PDK nokit {
        harness::refused {kit 'nokit' not found} {
            simulate tests/cases/nfet_two_lines_1200um.spice unknown_kit
        }
    }
}
harness::case no_pdk_root {
    with_env PDK_ROOT "" {
        harness::refused {PDK_ROOT is not set} {
            simulate tests/cases/nfet_two_lines_1200um.spice no_pdk_root
        }
    }
}
harness::case no_ngspice {
    with_env PATH [file join build sim empty] {
        harness::refused {ngspice is not on PATH} {
            simulate tests/cases/nfet_two_lines_1200um.spice no_ngspice
        }
    }
}

exit [harness::finish]
