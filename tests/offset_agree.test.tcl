set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
source scripts/offset_agree.tcl

set cases [file join $root tests cases offset_agree]
set work [file join $root build test offset_agree]
file delete -force $work
file mkdir $work

# gate slopes in mV at tt, so that only the slope case and the command
# cases run ngspice
set slopes {nfet_g5v0d10v5 56.6 pfet_g5v0d10v5 41.9}

# draws of a unit normal, brought to a mean of exactly 0 and a standard
# deviation of exactly 1 before a set is built from them
set draws {
    -0.256 0.511 -0.226 -0.315 -0.930 -0.213 1.112 0.424 1.037 0.249
    0.395 0.185 -1.666 0.855 0.506 0.499 -1.691 -1.744 -0.890 -0.468
    0.305 -0.046 0.521 -0.642 0.309 0.394 -0.661 1.718 0.557 1.197
    -0.620 -0.740 -0.344 -0.106 0.632 0.248 -0.447 -0.957 -0.521 1.221
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc standard {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares [tcl::mathop::+ {*}[lmap value $values {expr {($value - $mean) ** 2}}]]
    set sigma [expr {sqrt($squares / ($count - 1))}]
    lmap value $values {expr {($value - $mean) / $sigma}}
}

# COMP2 takes the draws in reverse, so that the two are not alike
proc offsets {mean sigma {order forward}} {
    set units [standard $::draws]
    if {$order ne "forward"} {
        set units [lreverse $units]
    }
    lmap unit $units {expr {$mean + $sigma * $unit}}
}

proc write_log {folder sample template offset_n offset_p} {
    set text [read_text [file join $::cases $template]]
    set text [string map [list @OFFSET_N@ $offset_n @OFFSET_P@ $offset_p] $text]
    write_text [file join $folder tt_sample_$sample run.log] $text
}

# forty sample logs and a nominal one that must not be read
proc write_set {name offsets_n offsets_p} {
    set folder [file join $::work runs $name]
    file delete -force $folder
    set sample 0
    foreach offset_n $offsets_n offset_p $offsets_p {
        write_log $folder [incr sample] sample.txt [format %.6f $offset_n] [format %.6f $offset_p]
    }
    write_text [file join $folder tt run.log] "offset_n_mv = nan\noffset_p_mv = nan\n"
    return $folder
}

# a set at the hand figures, with one statistic of one comparator scaled
proc scaled_set {name {comparator ""} {statistic ""} {ratio 1.0}} {
    foreach {key order} {COMP1 forward COMP2 reverse} {
        set mean [dict get $::hand $key mean]
        set sigma [dict get $::hand $key sigma]
        if {$key eq $comparator} {
            set $statistic [expr {$ratio * [set $statistic]}]
        }
        set values($key) [offsets $mean $sigma $order]
    }
    write_set $name $values(COMP1) $values(COMP2)
}

# a netlist folder from the named fixtures, without a cell whose name is
# empty
proc netlists {name {ubc_n ubc_n.spice} {ubc_p ubc_p.spice}} {
    set folder [file join $::work netlists $name]
    file delete -force $folder
    file mkdir $folder
    foreach cell {ubc_n ubc_p} {
        if {[set $cell] ne ""} {
            file copy [file join $::cases [set $cell]] [file join $folder $cell.spice]
        }
    }
    return $folder
}

proc check {run {netlists ""} {models models.spice}} {
    if {$netlists eq ""} {
        set netlists [netlists good]
    }
    offset_agree::check $run $netlists [file join $::cases $models] "" $::slopes
}

proc row {rows comparator statistic} {
    foreach row $rows {
        if {[lindex $row 0] eq $comparator && [lindex $row 1] eq $statistic} {
            return $row
        }
    }
    error "no row for $comparator $statistic"
}

proc run_script {args} {
    harness::run_script scripts/offset_agree.tcl {*}$args
}

proc expect_refused {pattern args} {
    lassign [run_script {*}$args] status output
    harness::equal 1 $status
    if {![regexp -- $pattern $output]} {
        error "the output '$output' does not match /$pattern/"
    }
}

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

# a stand-in for ngspice that runs the given shell lines
proc fake_ngspice {name lines} {
    set folder [file join $::work bin $name]
    write_text [file join $folder ngspice] "#!/bin/sh\n$lines\n"
    file attributes [file join $folder ngspice] -permissions 0755
    return $folder
}

set sizes [offset_agree::read_sizes [netlists good]]
set constants {}
foreach model {nfet_g5v0d10v5 pfet_g5v0d10v5} {
    dict set constants $model [offset_agree::mismatch_constant [file join $cases models.spice] $model]
}
set hand {}
foreach comparator {COMP1 COMP2} {
    dict set hand $comparator mean [offset_agree::expected_mean $comparator]
    dict set hand $comparator sigma [offset_agree::expected_sigma $comparator $sizes $constants $slopes]
}

# hand figures
harness::case "expected means are delta_v's offsets at 27 C" {
    harness::near -10.42 [dict get $hand COMP1 mean] 0.01
    harness::near 8.48 [dict get $hand COMP2 mean] 0.01
}

harness::case "COMP1 hand sigma is 0.93 mV" {
    harness::near 0.927 [dict get $hand COMP1 sigma] 0.002
}

harness::case "COMP2 hand sigma is 0.83 mV from the pair and the mirror" {
    harness::near 0.830 [dict get $hand COMP2 sigma] 0.002
    set pair [expr {1.14 * 25.865 / 41.9 * 12e-3 * sqrt(2.0 / 1200)}]
    set mirror [expr {1.14 * 25.865 / 56.6 * 8.2e-3 * sqrt(2.0 / 64)}]
    harness::near [expr {1e3 * hypot($pair, $mirror)}] [dict get $hand COMP2 sigma] 0.001
}

harness::case "the standard deviation divides by n - 1" {
    lassign [offset_agree::statistics {1 2 3 4}] mean sigma
    harness::near 2.5 $mean 1e-12
    harness::near [expr {sqrt(5.0 / 3)}] $sigma 1e-12
    harness::refused {needs two values or more, got 1} {offset_agree::statistics {1}}
}

harness::case "sizes are read from the pair and mirror lines" {
    harness::equal {COMP1 {pair {nfet_g5v0d10v5 16.0 4.0}} COMP2 {pair {pfet_g5v0d10v5 600.0 2.0}\
        mirror {nfet_g5v0d10v5 16.0 4.0}}} $sizes
}

harness::case "the kit's own models file holds both constants" {
    set models [offset_agree::default_models]
    harness::equal 0.0082 [offset_agree::mismatch_constant $models nfet_g5v0d10v5]
    harness::equal 0.012 [offset_agree::mismatch_constant $models pfet_g5v0d10v5]
}

# a good set
harness::case "a good set passes" {
    set run [write_set good [offsets -11.0 1.14] [offsets 6.5 0.70 reverse]]
    set rows [check $run]
    harness::equal {} [offset_agree::failures $rows]
    lassign [row $rows COMP1 mean] comparator statistic measured expected ratio verdict
    harness::near -11.0 $measured 1e-6
    harness::near 1.056 $ratio 0.001
    lassign [row $rows COMP1 sigma] comparator statistic measured expected ratio
    harness::near 1.14 $measured 1e-6
    harness::near 1.230 $ratio 0.002
    lassign [row $rows COMP2 mean] comparator statistic measured expected ratio
    harness::near 0.766 $ratio 0.001
    lassign [row $rows COMP2 sigma] comparator statistic measured expected ratio
    harness::near 0.70 $measured 1e-6
    harness::near 0.843 $ratio 0.002
}

harness::case "the table has a line for each comparator and statistic" {
    set lines [split [offset_agree::table [check [file join $work runs good]]] \n]
    harness::equal 5 [llength $lines]
    harness::equal 1 [regexp {^comparator +statistic +measured_mv +expected_mv +ratio +verdict$} \
        [lindex $lines 0]]
    foreach line [lrange $lines 1 end] name {{COMP1 mean} {COMP1 sigma} {COMP2 mean} {COMP2 sigma}} {
        if {![regexp {^(COMP\d) +(mean|sigma) +-?[0-9.]+ +-?[0-9.]+ +[0-9.]+ +pass$} $line -> a b]
                || "$a $b" ne $name} {
            error "line '$line' is not the row of $name"
        }
    }
}

harness::case "a figure is read among ngspice lines and echoes" {
    set path [file join $work runs good tt_sample_1 run.log]
    harness::near [lindex [offsets -11.0 1.14] 0] [offset_agree::read_figure $path offset_n_mv] 1e-6
    harness::near [lindex [offsets 6.5 0.70 reverse] 0] [offset_agree::read_figure $path offset_p_mv] 1e-6
}

harness::case "a figure in upper case or behind a plot name is read" {
    set path [file join $work logs prefixed.txt]
    write_text $path "noise\ntran1.OFFSET_N_MV = -1.15e+01\n"
    harness::equal -11.5 [offset_agree::read_figure $path offset_n_mv]
}

# limits
harness::case "ratios of exactly 0.7 and 1.4 pass" {
    harness::equal pass [lindex [offset_agree::verdict 0.7 1.0] 1]
    harness::equal pass [lindex [offset_agree::verdict -1.4 -1.0] 1]
    harness::equal "fail, opposite sign" [lindex [offset_agree::verdict 0.0 -1.0] 1]
}

harness::case "an expected figure of 0 is refused" {
    harness::refused {expected figure is 0} {offset_agree::verdict 1.0 0.0}
}

foreach comparator {COMP1 COMP2} {
    foreach statistic {mean sigma} {
        foreach {ratio verdict} {0.69 "fail, below 0.7" 0.71 pass 1.39 pass 1.41 "fail, above 1.4"} {
            harness::case "$comparator $statistic at $ratio of the hand figure: $verdict" {
                set rows [check [scaled_set window $comparator $statistic $ratio]]
                lassign [row $rows $comparator $statistic] - - - - measured_ratio found
                harness::near $ratio $measured_ratio 1e-5
                harness::equal $verdict $found
                set failed [expr {$verdict eq "pass" ? {} : [list "$comparator $statistic"]}]
                harness::equal $failed [offset_agree::failures $rows]
            }
        }
    }
    harness::case "$comparator mean of the opposite sign fails" {
        set rows [check [scaled_set sign $comparator mean -1.0]]
        harness::equal "fail, opposite sign" [lindex [row $rows $comparator mean] 5]
        harness::equal [list "$comparator mean"] [offset_agree::failures $rows]
    }
}

harness::case "COMP1 failing while COMP2 passes" {
    set rows [check [write_set comp1_fails [offsets 10.4 0.93] [offsets 8.5 0.83 reverse]]]
    harness::equal {{COMP1 mean}} [offset_agree::failures $rows]
}

harness::case "COMP2 failing while COMP1 passes" {
    set rows [check [write_set comp2_fails [offsets -10.4 0.93] [offsets 8.5 2.0 reverse]]]
    harness::equal {{COMP2 sigma}} [offset_agree::failures $rows]
}

harness::case "both failing are named in order" {
    set rows [check [write_set both_fail [offsets -10.4 0.5] [offsets 3.0 0.83 reverse]]]
    harness::equal {{COMP1 sigma} {COMP2 mean}} [offset_agree::failures $rows]
}

# sample logs
harness::case "39 logs are refused" {
    set run [scaled_set short]
    file delete -force [file join $run tt_sample_40]
    harness::refused {sample log .*/tt_sample_40/run.log is missing} {check $run}
}

harness::case "a sample folder without its log is refused" {
    set run [scaled_set no_log]
    file delete [file join $run tt_sample_13 run.log]
    harness::refused {sample log .*/tt_sample_13/run.log is missing} {check $run}
}

harness::case "a 41st sample is refused" {
    set run [scaled_set long]
    write_log $run 41 sample.txt -10.4 8.5
    harness::refused {holds tt_sample_41, beyond the 40 samples expected} {check $run}
}

harness::case "a sample numbered with a leading zero is refused" {
    set run [scaled_set zero]
    file rename [file join $run tt_sample_7] [file join $run tt_sample_07]
    harness::refused {holds tt_sample_07, beyond the 40 samples expected} {check $run}
}

harness::case "a log without a figure is refused" {
    set run [scaled_set no_figure]
    write_log $run 17 no_figure.txt -10.4 8.5
    harness::refused {sample log .*/tt_sample_17/run.log has no offset_p_mv} {check $run}
}

harness::case "a figure printed twice is refused" {
    set run [scaled_set twice]
    write_log $run 5 twice.txt -10.4 8.5
    harness::refused {sample log .*/tt_sample_5/run.log prints offset_n_mv 2 times} {check $run}
}

foreach value {nan inf 0x10 -11.2mV {-11.2 mV} {} failed {-1.1e+01 at= 4e-4} 1e999 {$&offset_n_mv}} {
    harness::case "a figure that reads \"$value\" is refused" {
        set run [scaled_set garbled]
        write_log $run 23 sample.txt $value 8.5
        harness::refused {offset_n_mv in .*/tt_sample_23/run.log is (not a number|out of range)} {check $run}
    }
}

harness::case "a missing run folder is refused" {
    harness::refused {run folder .*/nothing is missing} {check [file join $work runs nothing]}
}

# netlists
harness::case "a missing netlist is refused" {
    set run [scaled_set good_hand]
    harness::refused {netlist .*/ubc_p.spice is missing} {check $run [netlists no_ubc_p ubc_n.spice ""]}
}

harness::case "a pair without its XB line is refused" {
    harness::refused {subcircuit cp_n5v_w4_l4_nf2_abba in .*/ubc_n.spice has no XB line} {
        offset_agree::read_sizes [netlists no_xb ubc_n_no_xb.spice]
    }
}

harness::case "a comparator without its mirror is refused" {
    harness::refused {subcircuit ubc_p in .*/ubc_p.spice places 0 mr_\* cells, not one} {
        offset_agree::read_sizes [netlists no_mirror ubc_n.spice ubc_p_no_mirror.spice]
    }
}

harness::case "a netlist without the pair's subcircuit is refused" {
    set folder [netlists no_subckt]
    set text [read_text [file join $cases ubc_n.spice]]
    regsub {\.subckt cp_n5v_w4_l4_nf2_abba .*?\.ends\n} $text "" text
    write_text [file join $folder ubc_n.spice] $text
    harness::refused {netlist .*/ubc_n.spice has no subcircuit cp_n5v_w4_l4_nf2_abba} {
        offset_agree::read_sizes $folder
    }
}

harness::case "pair devices of two sizes are refused" {
    harness::refused {XA and XB of cp_n5v_w4_l4_nf2_abba in .* differ in size: 16.0 4.0 and 16.0 2.0} {
        offset_agree::read_sizes [netlists unequal ubc_n_unequal.spice]
    }
}

harness::case "a multiplier on a mirror device is refused" {
    harness::refused {XOUT of mr_n5v_w4_l4_nf2_r2to2_cc in .* sets m, which the hand figure does not take} {
        offset_agree::read_sizes [netlists mult ubc_n.spice ubc_p_mult.spice]
    }
}

harness::case "a pair of another device is refused" {
    harness::refused {XA of cp_p5v_w15_l2_nf20_abba in .* is 'sky130_fd_pr__pfet_01v8', not sky130_fd_pr__pfet_g5v0d10v5} {
        offset_agree::read_sizes [netlists wrong_model ubc_n.spice ubc_p_wrong_model.spice]
    }
}

# models file
harness::case "a models file without the pfet constant is refused" {
    harness::refused {models file .*/models_no_pfet.spice has no sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5} {
        check [scaled_set good_hand] "" models_no_pfet.spice
    }
}

harness::case "a constant that is no number is refused" {
    harness::refused {sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 in .* is not a number: '\{8.200e-03\}'} {
        check [scaled_set good_hand] "" models_garbled.spice
    }
}

harness::case "a longer name that ends in the constant's is not taken for it" {
    set path [file join $work models longer.spice]
    write_text $path [join {
        ".param"
        "+ sky130_sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 1.0"
        "+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ; 5V Nmos VT"
    } \n]
    harness::equal 0.0082 [offset_agree::mismatch_constant $path nfet_g5v0d10v5]
}

harness::case "a constant set twice is refused" {
    set path [file join $work models twice.spice]
    write_text $path [join {
        ".param"
        "+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.2e-2"
        "+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.3e-2"
    } \n]
    harness::refused {sets sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 2 times} {
        offset_agree::mismatch_constant $path pfet_g5v0d10v5
    }
}

harness::case "a missing models file is refused" {
    harness::refused {models file .*/nothing.spice is missing} {
        check [scaled_set good_hand] "" nothing.spice
    }
}

# gate slopes
harness::case "gate slopes at tt are near 56.6 and 41.9 mV" {
    set measured [offset_agree::measure_slopes [file join $work slopes] $sizes]
    puts "  measured slopes: $measured"
    harness::near 56.6 [dict get $measured nfet_g5v0d10v5] 5.66
    harness::near 41.9 [dict get $measured pfet_g5v0d10v5] 4.19
    set deck [read_text [file join $work slopes deck.sp]]
    harness::equal 1 [regexp -line {^set num_threads=1$} $deck]
    harness::equal 1 [regexp {w=600.0 l=2.0} $deck]
}

# command
set good [file join $work runs good]
set good_netlists [netlists good]
set good_models [file join $cases models.spice]

harness::case "the command passes a good set" {
    lassign [run_script -netlists $good_netlists -models $good_models $good] status output
    harness::equal 0 $status
    set lines [split $output \n]
    harness::equal 5 [llength $lines]
    foreach line [lrange $lines 1 end] {
        if {![string match *pass $line]} {
            error "line '$line' does not pass"
        }
    }
}

harness::case "the command exits 1 naming the failed row" {
    set run [file join $work runs comp2_fails]
    lassign [run_script -netlists $good_netlists -models $good_models $run] status output
    harness::equal 1 $status
    harness::equal 1 [regexp {COMP2 +sigma .*fail, above 1.4} $output]
    harness::equal 1 [regexp {offset_agree: COMP2 sigma outside 0.7 to 1.4 of the hand figures} $output]
}

harness::case "the command refuses a garbled log" {
    set run [scaled_set command_garbled]
    write_log $run 40 sample.txt -10.4 nan
    expect_refused {offset_agree: offset_p_mv in .*/tt_sample_40/run.log is not a number: 'nan'} \
        -netlists $good_netlists -models $good_models $run
}

harness::case "the command refuses a missing netlist" {
    expect_refused {offset_agree: netlist .*/ubc_n.spice is missing} \
        -netlists [netlists no_ubc_n "" ubc_p.spice] -models $good_models $good
}

harness::case "the command without PDK_ROOT is refused" {
    with_env PDK_ROOT "" {
        expect_refused {offset_agree: PDK_ROOT is not set} -netlists $good_netlists $good
    }
}

harness::case "the command without ngspice is refused" {
    set empty [file join $work bin empty]
    file mkdir $empty
    with_env PATH $empty {
        expect_refused {offset_agree: ngspice is not on PATH} \
            -netlists $good_netlists -models $good_models $good
    }
}

harness::case "the command refuses an ngspice that fails" {
    set bin [fake_ngspice fails "echo 'Error: no such model' >&2\nexit 1"]
    with_env PATH "$bin:$env(PATH)" {
        expect_refused {offset_agree: gate slope run in .*: ngspice exited with 1} \
            -netlists $good_netlists -models $good_models $good
    }
}

harness::case "the command refuses an ngspice that reports an error" {
    set bin [fake_ngspice error "echo 'Error: unknown subckt: xn30'\necho 'nfet_slope_mv = 56.6'\necho 'pfet_slope_mv = 41.9'"]
    with_env PATH "$bin:$env(PATH)" {
        expect_refused {offset_agree: ngspice reported errors in .*: Error: unknown subckt} \
            -netlists $good_netlists -models $good_models $good
    }
}

harness::case "the command refuses an ngspice that prints one slope" {
    set bin [fake_ngspice short "echo 'nfet_slope_mv = 56.6'"]
    with_env PATH "$bin:$env(PATH)" {
        expect_refused {offset_agree: gate slope run in .*: no pfet_slope_mv in the log} \
            -netlists $good_netlists -models $good_models $good
    }
}

harness::case "the command refuses a slope that is not positive" {
    set bin [fake_ngspice negative "echo 'nfet_slope_mv = -56.6'\necho 'pfet_slope_mv = 41.9'"]
    with_env PATH "$bin:$env(PATH)" {
        expect_refused {offset_agree: gate slope run in .*: nfet_slope_mv is not positive: -56.6} \
            -netlists $good_netlists -models $good_models $good
    }
}

harness::case "the command without a run folder prints its usage" {
    expect_refused {usage: tclsh scripts/offset_agree.tcl} -models $good_models
    expect_refused {bad option "-slopes"} -slopes 56.6 $good
}

exit [harness::finish]
