source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] studies matching.tcl]

set root $matching::root
set mirror $matching::mirror
set pair $matching::pair
set runs [file join $root build test matching_bench]

# stand-in mirror: the input through a resistor, the output a current
# source of gain times 4/3 the input; "" leaves either out
proc mirror_stand_in {input gain {output ""}} {
    global mirror
    set text ".subckt $mirror IN OUT S B\nvsense IN sense 0\n"
    if {$input ne ""} {
        append text "rin sense S $input\n"
    }
    if {$gain ne ""} {
        append text "fout OUT S vsense {4 / 3 * $gain}\n"
    }
    if {$output ne ""} {
        append text "rout OUT S $output\n"
    }
    return "$text.ends\n"
}

# stand-in pair: a resistor for each diode-connected device, "" for none
proc pair_stand_in {a b} {
    global pair
    set text ".subckt $pair DA GA SA DB GB SB B\n"
    if {$a ne ""} {
        append text "ra DA SA $a\n"
    }
    if {$b ne ""} {
        append text "rb DB SB $b\n"
    }
    return "$text.ends\n"
}

proc bench {run cells {bench_header ".param vdd=2"}} {
    global runs
    return [matching::run_bench [file join $runs $run] $bench_header $cells]
}

# stand-ins: 100 nA through 10 MOhm puts a diode-connected node at 1 V, so
# 30 kOhm more is 3 mV. An inverted ratio would read 0.596 % and 0.604 %.
harness::case "output 0.6 % high and A 3 mV above B read back" {
    set result [bench high_a [mirror_stand_in 1e6 1.006][pair_stand_in 1.003e7 1e7]]
    harness::near 0.6 [matching::figure $result ratio_error_pct] 1e-4
    harness::near 3 [matching::figure $result pair_offset_mv] 1e-4
}
harness::case "output 0.6 % low and B 3 mV above A read back" {
    set result [bench low_b [mirror_stand_in 1e6 0.994][pair_stand_in 1e7 1.003e7]]
    harness::near 0.6 [matching::figure $result ratio_error_pct] 1e-4
    harness::near -3 [matching::figure $result pair_offset_mv] 1e-4
}
harness::case "errors just past the limits read past them" {
    set result [bench past_limits [mirror_stand_in 1e6 1.0101][pair_stand_in 1.00201e7 1e7]]
    harness::near 1.01 [matching::figure $result ratio_error_pct] 1e-4
    harness::near 2.01 [matching::figure $result pair_offset_mv] 1e-4
    set result [bench past_limits_low [mirror_stand_in 1e6 0.9899][pair_stand_in 1e7 1.00201e7]]
    harness::near 1.01 [matching::figure $result ratio_error_pct] 1e-4
    harness::near -2.01 [matching::figure $result pair_offset_mv] 1e-4
}
harness::case "the output is held at vdd/2" {
    # 1 GOhm beside an exact source adds vdd/2 over 1 GOhm to 133.3 nA
    set cells [mirror_stand_in 1e6 1 1e9][pair_stand_in 1e7 1e7]
    harness::near 0.75 [matching::figure [bench output_2v $cells] ratio_error_pct] 1e-4
    harness::near 1.125 [matching::figure [bench output_3v $cells ".param vdd=3"] ratio_error_pct] 1e-4
}

# branches without current
harness::case "an open mirror input stops the run" {
    harness::stopped [bench open_input [mirror_stand_in "" 1.006][pair_stand_in 1e7 1e7]] \
        {no current into the mirror input}
}
harness::case "an open mirror output stops the run" {
    harness::stopped [bench open_output [mirror_stand_in 1e6 ""][pair_stand_in 1e7 1e7]] \
        {no current from the mirror output}
}
harness::case "an output of 9.9 nA stops the run" {
    harness::stopped [bench output_9n9 [mirror_stand_in 1e6 0.07425][pair_stand_in 1e7 1e7]] \
        {no current from the mirror output}
}
harness::case "an output of 10.1 nA still reads" {
    set result [bench output_10n1 [mirror_stand_in 1e6 0.07575][pair_stand_in 1e7 1e7]]
    harness::near 92.425 [matching::figure $result ratio_error_pct] 1e-3
}
harness::case "an open device A stops the run" {
    harness::stopped [bench open_a [mirror_stand_in 1e6 1.006][pair_stand_in "" 1e7]] \
        {no current through pair device A}
}
harness::case "an open device B stops the run" {
    harness::stopped [bench open_b [mirror_stand_in 1e6 1.006][pair_stand_in 1e7 ""]] \
        {no current through pair device B}
}
harness::case "a mirror input at 2.01 V stops the run" {
    harness::stopped [bench high_input [mirror_stand_in 2.01e7 1.006][pair_stand_in 1e7 1e7]] \
        {the mirror input sits above vdd}
}
harness::case "device A or B at 2.01 V stops the run" {
    harness::stopped [bench high_a [mirror_stand_in 1e6 1.006][pair_stand_in 2.01e7 1e7]] \
        {pair device A sits above vdd}
    harness::stopped [bench high_b [mirror_stand_in 1e6 1.006][pair_stand_in 1e7 2.01e7]] \
        {pair device B sits above vdd}
}
harness::case "a device at 1.99 V still reads" {
    set result [bench just_under_vdd [mirror_stand_in 1.99e7 1.006][pair_stand_in 1e7 1.99e7]]
    harness::near -990 [matching::figure $result pair_offset_mv] 1e-3
}
harness::case "a missing cell stops the run" {
    harness::stopped [bench missing_cell [mirror_stand_in 1e6 1.006]] {unknown subckt}
}
harness::case "a stand-in with no operating point stops the run" {
    set garbled ".subckt $pair DA GA SA DB GB SB B\nv1 DA SA 1\nv2 DA SA 0.5\nrb DB SB 1e7\n.ends\n"
    harness::stopped [bench no_operating_point [mirror_stand_in 1e6 1.006]$garbled] {no operating point}
}
harness::case "a missing vdd stops the run" {
    harness::stopped [bench missing_vdd [mirror_stand_in 1e6 1.006][pair_stand_in 1e7 1e7] ""] {vdd}
}

# reading figures
proc logged {log} {
    return [dict create status 0 log $log \
        figures [matching::read_figures $log {ratio_error_pct pair_offset_mv}]]
}
harness::case "a garbled figure fails" {
    harness::refused {pair_offset_mv reads 'nan'} {
        matching::figure [logged "ratio_error_pct = 0.6\npair_offset_mv = nan\n"] pair_offset_mv
    }
    harness::refused {ratio_error_pct reads '0.6.1'} {
        matching::figure [logged "ratio_error_pct = 0.6.1\npair_offset_mv = 3\n"] ratio_error_pct
    }
}
harness::case "an empty figure fails" {
    harness::refused {ratio_error_pct reads ''} {
        matching::figure [logged "ratio_error_pct = \npair_offset_mv = 3\n"] ratio_error_pct
    }
}
harness::case "a missing figure fails" {
    harness::refused {no pair_offset_mv in the log} {
        matching::figure [logged "ratio_error_pct = 0.6\n"] pair_offset_mv
    }
}
harness::case "a figure printed twice fails" {
    harness::refused {ratio_error_pct is printed twice} {
        logged "ratio_error_pct = 0.6\nratio_error_pct = 0.7\n"
    }
}
harness::case "a failed run gives no figure" {
    set result [dict create status 1 log "ratio_error_pct = 0.6\n" \
        figures [dict create ratio_error_pct 0.6]]
    harness::refused {ngspice exited with 1} {matching::figure $result ratio_error_pct}
}
harness::case "sigma of known samples" {
    harness::near 1.290994 [matching::sigma {1 2 3 4}] 1e-6
    harness::near 1.290994 [matching::sigma {4 3 2 1}] 1e-6
    harness::refused {two values or more} {matching::sigma 1}
}
proc header_file {name first} {
    global runs
    file mkdir $runs
    set path [file join $runs $name.spice]
    matching::write_text $path "$first\n.subckt x IN OUT S B\n.ends\n"
    return $path
}
harness::case "the mirror's options are read from its netlist" {
    set options [matching::mirror_options [header_file good "* $mirror: written by arotile::mirror -type nfet_g5v0d10v5 -w 5 -l 5 -nf 2 -ratio 4:3"]]
    harness::equal {5 5 2 4 3} [lmap key {-w -l -nf input output} {dict get $options $key}]
}
harness::case "a netlist from another generator or with options missing is refused" {
    harness::refused {does not begin with the line} {matching::mirror_options [header_file other "* $mirror: written by arotile::cc_pair -w 5"]}
    harness::refused {names no -nf} {matching::mirror_options [header_file no_nf "* $mirror: written by arotile::mirror -type nfet_g5v0d10v5 -w 5 -l 5 -ratio 3:4"]}
    harness::refused {has a ratio 3to4} {matching::mirror_options [header_file bad_ratio "* $mirror: written by arotile::mirror -type nfet_g5v0d10v5 -w 5 -l 5 -nf 2 -ratio 3to4"]}
    harness::refused {missing or unreadable} {matching::mirror_options [file join $runs none.spice]}
}
harness::case "an unknown corner is refused" {
    harness::refused {unknown corner sf_hot} {matching::header sf_hot}
}
harness::case "no PDK_ROOT is refused" {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set code [catch {harness::refused {PDK_ROOT is not set} {matching::header tt}} message]
    set env(PDK_ROOT) $saved
    if {$code} {
        error $message
    }
}
harness::case "no ngspice is refused" {
    set saved $env(PATH)
    set env(PATH) [file join $runs empty]
    # auto_execok caches what it found, in either direction
    auto_reset
    set code [catch {
        harness::refused {ngspice is not on PATH} {
            bench no_ngspice [mirror_stand_in 1e6 1.006][pair_stand_in 1e7 1e7]
        }
    } message]
    set env(PATH) $saved
    auto_reset
    if {$code} {
        error $message
    }
}

# schematic netlists at tt
proc schematic {} {
    global root mirror pair
    set text ""
    foreach cell [list $mirror $pair] {
        append text [matching::read_text [file join $root build spice $cell.spice]]
    }
    return $text
}

# The mirror's error is predicted from one unit at the two drain voltages.
# The schematic's 30 um and 40 um lines fall in other model bins than the
# 10 um unit, and studies/matching.tcl finds bench over prediction between
# 0.78 and 1.12 at the three corners, so 1/sqrt(2) to sqrt(2) is accepted.
# The figure carries no sign, so its sense rests on the stand-in cases.
harness::case "schematic mirror at tt agrees with its unit" {
    set result [bench schematic_tt [schematic] [matching::header tt]]
    set error_pct [matching::figure $result ratio_error_pct]
    set offset_mv [matching::figure $result pair_offset_mv]
    set predicted [matching::predict_ratio_error [file join $runs unit_tt] tt]
    puts [format "  ratio error %.4f %%, predicted %.4f %%, pair offset %.2g mV" \
        $error_pct $predicted $offset_mv]
    if {!($predicted > 0)} {
        error "the unit predicts $predicted %, not a higher current at the higher drain voltage"
    }
    set ratio [expr {$error_pct / $predicted}]
    if {$ratio < 1 / sqrt(2) || $ratio > sqrt(2)} {
        error "bench over prediction is $ratio"
    }
    harness::near 0 $offset_mv 1e-4
}

# Pelgrom scaling of the 4.7 mV measured on a pair of 8 um x 1 um devices
# at 100 nA to 64 um2 gives 1.66 mV. Over 300 seeds studies/matching.tcl reads 0.91 of that, and a
# sigma from 40 samples scatters by 11 %, so 0.65 to 1.28 of 1.66 mV is
# three standard errors either side. A doubled or halved reading centres
# on 1.82 or 0.46 and lies three standard errors outside.
harness::case "schematic pair sigma over 40 seeds agrees with Pelgrom" {
    set hand_mv [expr {4.7 * sqrt(8.0 / 64)}]
    set offsets [matching::pair_offsets [file join $runs schematic_seeds] tt [schematic] $pair 40]
    set sigma_mv [matching::sigma $offsets]
    puts [format "  sigma %.3f mV over 40 seeds, hand %.3f mV" $sigma_mv $hand_mv]
    set ratio [expr {$sigma_mv / $hand_mv}]
    if {$ratio < 0.65 || $ratio > 1.28} {
        error "sigma over the hand figure is $ratio"
    }
}

exit [harness::finish]
