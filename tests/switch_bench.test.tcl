source [file join [file dirname [info script]] harness.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root build benches tb_switch.spice]
set nmos sw_n5v_w7_l050_nf8_c2
set pmos sw_p5v_w11_l050_nf8_c4
set nmos_um 112
set pmos_um 352
set hand_nfet_kohm_um 3.6
set hand_pfet_kohm_um [expr {53.0 * 230 / 1000}]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# stand-in cells: a resistor between drain and source, or nothing at all
proc stand_in {nmos_ohm pmos_ohm} {
    global nmos pmos
    set text ".subckt $nmos D G S B\n"
    if {$nmos_ohm ne ""} {
        append text "R1 D S $nmos_ohm\n"
    }
    append text ".ends\n.subckt $pmos D G S B GR\n"
    if {$pmos_ohm ne ""} {
        append text "R1 S D $pmos_ohm\n"
    }
    append text ".ends\n"
    return $text
}

# the bench under a header of our own, as signoff runs it with the models
# and cells in front; returns the exit status, the log and the figures
proc run_bench {run header cells} {
    global root bench
    set folder [file join $root build test switch_bench $run]
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder cells.spice] $cells
    set body [join [lrange [split [read_text $bench] \n] 1 end] \n]
    write_text [file join $folder deck.sp] "switch bench test $run\n$header\n.include cells.spice\n$body"

    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set home [pwd]
    cd $folder
    set status 0
    if {[catch {exec ngspice -b deck.sp >& ngspice.log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            cd $home
            error "ngspice could not be run: $message"
        }
        set status [lindex $code 2]
    }
    cd $home
    set log [read_text [file join $folder ngspice.log]]
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(ron_[np]_ohm) = (.*)$} [string trim $line] -> name value]} {
            dict set figures $name $value
        }
    }
    return [dict create status $status log $log figures $figures]
}

proc figure {result name} {
    set figures [dict get $result figures]
    if {[dict get $result status] != 0} {
        error "ngspice exited with [dict get $result status]: [string range [dict get $result log] 0 400]"
    }
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        error "no number for $name"
    }
    return [dict get $figures $name]
}

set header ".param vdd=2"

# stand-in resistors
harness::case "resistors of 40 and 45 Ohm read back" {
    set result [run_bench readback $header [stand_in 40 45]]
    harness::near 40 [figure $result ron_n_ohm] 0.001
    harness::near 45 [figure $result ron_p_ohm] 0.001
}
harness::case "resistors of 45 and 40 Ohm read back the other way round" {
    set result [run_bench readback_swapped $header [stand_in 45 40]]
    harness::near 45 [figure $result ron_n_ohm] 0.001
    harness::near 40 [figure $result ron_p_ohm] 0.001
}
harness::case "a switch just above 50 Ohm reads above 50 Ohm" {
    set result [run_bench above_limit $header [stand_in 50.5 50.25]]
    foreach {name expected} {ron_n_ohm 50.5 ron_p_ohm 50.25} {
        set value [figure $result $name]
        harness::near $expected $value 0.001
        if {!($value > 50)} {
            error "$name reads $value"
        }
    }
}
harness::case "the pmos drain sits 50 mV under vdd at any vdd" {
    set result [run_bench low_vdd ".param vdd=1.5" [stand_in 40 45]]
    harness::near 45 [figure $result ron_p_ohm] 0.001
}

# missing current or cells
harness::case "an open nmos array stops the run" {
    harness::stopped [run_bench open_nmos $header [stand_in "" 45]] {no current through the nmos array}
}
harness::case "an open pmos array stops the run" {
    harness::stopped [run_bench open_pmos $header [stand_in 40 ""]] {no current through the pmos array}
}
harness::case "an array of 49 kOhm still reads" {
    harness::near 49000 [figure [run_bench just_conducting $header [stand_in 49k 45]] ron_n_ohm] 0.5
}
harness::case "an array of 60 kOhm counts as open" {
    harness::stopped [run_bench high_nmos $header [stand_in 60k 45]] {no current through the nmos array}
}
harness::case "a missing cell stops the run" {
    harness::stopped [run_bench missing_cell $header ".subckt $nmos D G S B\nR1 D S 40\n.ends\n"] {unknown subckt}
}
harness::case "a missing vdd stops the run" {
    harness::stopped [run_bench missing_vdd "" [stand_in 40 45]] {vdd}
}

# schematic netlists at tt against the hand figures
set kit [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set schematic ""
foreach cell [list $nmos $pmos] {
    append schematic [read_text [file join $root build spice $cell.spice]]
}
harness::case "schematic arrays at tt agree with the hand figures" {
    set result [run_bench schematic_tt "$header\n.lib $kit tt\n.temp 27" $schematic]
    set nmos_kohm_um [expr {[figure $result ron_n_ohm] * $nmos_um / 1000.0}]
    set pmos_kohm_um [expr {[figure $result ron_p_ohm] * $pmos_um / 1000.0}]
    puts [format "  nmos %s Ohm, %.3f kOhm um; pmos %s Ohm, %.3f kOhm um" \
        [figure $result ron_n_ohm] $nmos_kohm_um [figure $result ron_p_ohm] $pmos_kohm_um]
    harness::near $hand_nfet_kohm_um $nmos_kohm_um [expr {0.25 * $hand_nfet_kohm_um}]
    harness::near $hand_pfet_kohm_um $pmos_kohm_um [expr {0.30 * $hand_pfet_kohm_um}]
}

exit [harness::finish]
