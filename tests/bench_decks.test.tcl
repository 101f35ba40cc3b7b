source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] studies matching.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [file join $root build test bench_decks]
set header ".param vdd=2"

set figure_names {
    mos        {ron_w_n_kohm_um ron_w_p_kohm_um}
    bypass     {bypass_off_na bypass_on_ua}
    matching_p {ratio_p_error_pct pair_p_offset_mv}
    passives   {resistor_mohm capacitor_pf}
    feedback   {resistor_mohm}
}

# 400 fingers of 26.84 um, in mm
set mos_width_mm [expr {400 * 26.84 / 1000}]

foreach name {read_text read_figures figure} {
    interp alias {} $name {} matching::$name
}

# a netlisted deck without its title line (xschem's sch_path comment) under
# a header of our own, as signoff runs it; returns the exit status, the log
# and the figures
proc run_deck {deck run header cells} {
    global root runs figure_names
    set lines [split [read_text [file join $root build benches tb_$deck.spice]] \n]
    return [matching::simulate [file join $runs $deck $run] "$deck bench test $run" $header $cells \
        [join [lrange $lines 1 end] \n] [dict get $figure_names $deck]]
}

# stand-in branches: {r OHM}, {c FARAD} or {i AMPERE} from one node to
# the other, "" for none
proc branch {name from to element} {
    if {$element eq ""} {
        return ""
    }
    lassign $element kind value
    return "$kind$name $from $to $value\n"
}

proc mos_cells {nmos pmos} {
    return ".subckt n5v_w26p84_nf400_ring D G S B\n[branch n D S $nmos].ends\n.subckt p5v_w26p84_nf400_ring D G S B\n[branch p S D $pmos].ends\n"
}

# a channel that passes one current with its gate at ground and another
# with its gate under -0.4 V, whatever the drain
proc bypass_cells {on off} {
    set text ".subckt sw_nvt_w5_l090_nf5_c2_iso D G S B NW GR\n"
    if {$on ne ""} {
        append text "bchannel D S i = v(G, S) > -0.4 ? $on : $off\n"
    }
    return "$text.ends\n"
}

# the mirror's output is a source of gain times its input current, and a
# shunt from OUT to S adds current that rises with the output's drop
proc mirror_cells {input gain {shunt ""}} {
    set text ".subckt mr_p5v_w5_l5_nf2_r4to3_cc_ring IN OUT S B\nvsense S sense 0\n[branch in sense IN $input]"
    if {$gain ne ""} {
        append text "fout S OUT vsense $gain\n"
    }
    append text [branch out S OUT $shunt]
    return "$text.ends\n"
}

proc pair_cells {a b} {
    return ".subckt cp_p5v_w14_l2_nf2_abba DA GA SA DB GB SB B\n[branch a SA DA $a][branch b SB DB $b].ends\n"
}

proc passive_cells {resistor capacitor} {
    return ".subckt xres_w069_sq230 A B SUB\n[branch r A B $resistor].ends\n.subckt mim_w9p85_l9p85 TOP BOT\n[branch c TOP BOT $capacitor].ends\n"
}

# mos
harness::case "mos: 0.5 and 1.5 Ohm read back as R times 10.736 mm" {
    set result [run_deck mos readback $header [mos_cells {r 0.5} {r 1.5}]]
    harness::near [expr {0.5 * $mos_width_mm}] [figure $result ron_w_n_kohm_um] 1e-4
    harness::near [expr {1.5 * $mos_width_mm}] [figure $result ron_w_p_kohm_um] 1e-4
}
harness::case "mos: 1.5 and 0.5 Ohm read back the other way round" {
    set result [run_deck mos readback_swapped $header [mos_cells {r 1.5} {r 0.5}]]
    harness::near [expr {1.5 * $mos_width_mm}] [figure $result ron_w_n_kohm_um] 1e-4
    harness::near [expr {0.5 * $mos_width_mm}] [figure $result ron_w_p_kohm_um] 1e-4
}
harness::case "mos: the pmos drain sits 50 mV under vdd at vdd = 3 V" {
    set result [run_deck mos vdd_3v ".param vdd=3" [mos_cells {r 0.5} {r 1.5}]]
    harness::near [expr {1.5 * $mos_width_mm}] [figure $result ron_w_p_kohm_um] 1e-4
}
harness::case "mos: 0.99 mA through the nmos stops the run" {
    harness::stopped [run_deck mos nmos_0m99 $header [mos_cells {i 0.99e-3} {r 1.5}]] \
        {no current through the nmos}
}
harness::case "mos: 0.99 mA through the pmos stops the run" {
    harness::stopped [run_deck mos pmos_0m99 $header [mos_cells {r 0.5} {i 0.99e-3}]] \
        {no current through the pmos}
}
harness::case "mos: 1.01 mA through either still reads" {
    set expected [expr {0.05 / 1.01e-3 * $mos_width_mm}]
    set result [run_deck mos both_1m01 $header [mos_cells {i 1.01e-3} {i 1.01e-3}]]
    harness::near $expected [figure $result ron_w_n_kohm_um] 1e-3
    harness::near $expected [figure $result ron_w_p_kohm_um] 1e-3
}
harness::case "mos: an open nmos or pmos stops the run" {
    harness::stopped [run_deck mos open_nmos $header [mos_cells "" {r 1.5}]] {no current through the nmos}
    harness::stopped [run_deck mos open_pmos $header [mos_cells {r 0.5} ""]] {no current through the pmos}
}
harness::case "mos: a missing cell stops the run" {
    set cells ".subckt n5v_w26p84_nf400_ring D G S B\nrn D S 0.5\n.ends\n"
    harness::stopped [run_deck mos missing_cell $header $cells] {unknown subckt}
}
harness::case "mos: a missing vdd stops the run" {
    harness::stopped [run_deck mos missing_vdd "" [mos_cells {r 0.5} {r 1.5}]] {vdd}
}

# bypass
harness::case "bypass: 5 nA off and 2 uA on read back" {
    set result [run_deck bypass readback $header [bypass_cells 2e-6 5e-9]]
    harness::near 5 [figure $result bypass_off_na] 1e-4
    harness::near 2 [figure $result bypass_on_ua] 1e-6
}
harness::case "bypass: 2 uA off and 20 nA on read back the other way round" {
    set result [run_deck bypass readback_swapped $header [bypass_cells 20e-9 2e-6]]
    harness::near 2000 [figure $result bypass_off_na] 1e-3
    harness::near 0.02 [figure $result bypass_on_ua] 1e-8
}
harness::case "bypass: 9.9 nA at Vgs = 0 stops the run" {
    harness::stopped [run_deck bypass on_9n9 $header [bypass_cells 9.9e-9 5e-9]] \
        {no current through the array at Vgs = 0}
}
harness::case "bypass: 10.1 nA at Vgs = 0 still reads" {
    set result [run_deck bypass on_10n1 $header [bypass_cells 10.1e-9 5e-9]]
    harness::near 0.0101 [figure $result bypass_on_ua] 1e-8
    harness::near 5 [figure $result bypass_off_na] 1e-4
}
harness::case "bypass: an open array stops the run" {
    harness::stopped [run_deck bypass open $header [bypass_cells "" ""]] \
        {no current through the array at Vgs = 0}
}
harness::case "bypass: a missing cell stops the run" {
    harness::stopped [run_deck bypass missing_cell $header ""] {unknown subckt}
}
harness::case "bypass: a missing vdd stops the run" {
    harness::stopped [run_deck bypass missing_vdd "" [bypass_cells 2e-6 5e-9]] {vdd}
}

# matching_p: 100 nA through 10 MOhm puts a diode-connected node 1 V
# under vdd, so 30 kOhm more is 3 mV lower. An inverted ratio would read
# 0.596 % and 0.604 %.
harness::case "matching_p: output 0.6 % high and A 3 mV above B read back" {
    set result [run_deck matching_p high_a $header [mirror_cells {r 1e6} 0.7545][pair_cells {r 1e7} {r 1.003e7}]]
    harness::near 0.6 [figure $result ratio_p_error_pct] 1e-4
    harness::near 3 [figure $result pair_p_offset_mv] 1e-4
}
harness::case "matching_p: output 0.6 % low and B 3 mV above A read back" {
    set result [run_deck matching_p low_b $header [mirror_cells {r 1e6} 0.7455][pair_cells {r 1.003e7} {r 1e7}]]
    harness::near 0.6 [figure $result ratio_p_error_pct] 1e-4
    harness::near -3 [figure $result pair_p_offset_mv] 1e-4
}
harness::case "matching_p: the output is held at vdd/2" {
    # 1 GOhm from OUT to S adds vdd/2 over 1 GOhm to 75 nA
    set cells [mirror_cells {r 1e6} 0.75 {r 1e9}][pair_cells {r 1e7} {r 1e7}]
    harness::near [expr {100.0 / 75}] [figure [run_deck matching_p output_2v $header $cells] ratio_p_error_pct] 1e-4
    harness::near 2 [figure [run_deck matching_p output_3v ".param vdd=3" $cells] ratio_p_error_pct] 1e-4
}
harness::case "matching_p: an output of 9.9 nA stops the run" {
    harness::stopped [run_deck matching_p output_9n9 $header [mirror_cells {r 1e6} 0.099][pair_cells {r 1e7} {r 1e7}]] \
        {no current into the mirror output}
}
harness::case "matching_p: an output of 10.1 nA still reads" {
    set result [run_deck matching_p output_10n1 $header [mirror_cells {r 1e6} 0.101][pair_cells {r 1e7} {r 1e7}]]
    harness::near [expr {100 * (1 - 0.101 / 0.75)}] [figure $result ratio_p_error_pct] 1e-3
}

# The feeds are ideal 100 nA sinks, so a branch that takes less leaves the
# rest to the 1e15 Ohm beside its sink and its node far below ground. A
# branch of 10.1 nA passes the current check and stops at the next one.
harness::case "matching_p: an input of 9.9 nA stops on its current, 10.1 nA on its node" {
    set pair [pair_cells {r 1e7} {r 1e7}]
    harness::stopped [run_deck matching_p input_9n9 $header [mirror_cells {i 9.9e-9} 0.75]$pair] \
        {no current out of the mirror input}
    harness::stopped [run_deck matching_p input_10n1 $header [mirror_cells {i 10.1e-9} 0.75]$pair] \
        {the mirror input sits below ground}
}
harness::case "matching_p: device A or B of 9.9 nA stops on its current, 10.1 nA on its node" {
    set mirror [mirror_cells {r 1e6} 0.75]
    foreach {a b device} {{i 9.9e-9} {r 1e7} A {r 1e7} {i 9.9e-9} B} {
        harness::stopped [run_deck matching_p device_[string tolower $device]_9n9 $header $mirror[pair_cells $a $b]] \
            "no current through pair device $device"
    }
    foreach {a b device} {{i 10.1e-9} {r 1e7} A {r 1e7} {i 10.1e-9} B} {
        harness::stopped [run_deck matching_p device_[string tolower $device]_10n1 $header $mirror[pair_cells $a $b]] \
            "pair device $device sits below ground"
    }
}
harness::case "matching_p: an open input, output, A or B stops the run" {
    set pair [pair_cells {r 1e7} {r 1e7}]
    harness::stopped [run_deck matching_p open_input $header [mirror_cells "" 0.75]$pair] \
        {no current out of the mirror input}
    harness::stopped [run_deck matching_p open_output $header [mirror_cells {r 1e6} ""]$pair] \
        {no current into the mirror output}
    harness::stopped [run_deck matching_p open_a $header [mirror_cells {r 1e6} 0.75][pair_cells "" {r 1e7}]] \
        {no current through pair device A}
    harness::stopped [run_deck matching_p open_b $header [mirror_cells {r 1e6} 0.75][pair_cells {r 1e7} ""]] \
        {no current through pair device B}
}
harness::case "matching_p: a node 10 mV below ground stops the run" {
    set pair [pair_cells {r 1e7} {r 1e7}]
    harness::stopped [run_deck matching_p low_input $header [mirror_cells {r 2.01e7} 0.75]$pair] \
        {the mirror input sits below ground}
    set mirror [mirror_cells {r 1e6} 0.75]
    harness::stopped [run_deck matching_p low_a $header $mirror[pair_cells {r 2.01e7} {r 1e7}]] \
        {pair device A sits below ground}
    harness::stopped [run_deck matching_p low_b $header $mirror[pair_cells {r 1e7} {r 2.01e7}]] \
        {pair device B sits below ground}
}
harness::case "matching_p: nodes 10 mV above ground still read" {
    set result [run_deck matching_p just_above_ground $header [mirror_cells {r 1.99e7} 0.75][pair_cells {r 1.99e7} {r 1e7}]]
    harness::near 0 [figure $result ratio_p_error_pct] 1e-4
    harness::near -990 [figure $result pair_p_offset_mv] 1e-3
}
harness::case "matching_p: a stand-in with no operating point stops the run" {
    set garbled ".subckt cp_p5v_w14_l2_nf2_abba DA GA SA DB GB SB B\nv1 SA DA 1\nv2 SA DA 0.5\nrb SB DB 1e7\n.ends\n"
    harness::stopped [run_deck matching_p no_operating_point $header [mirror_cells {r 1e6} 0.75]$garbled] \
        {no operating point}
}
harness::case "matching_p: a missing cell stops the run" {
    harness::stopped [run_deck matching_p missing_cell $header [mirror_cells {r 1e6} 0.75]] {unknown subckt}
}
harness::case "matching_p: a missing vdd stops the run" {
    harness::stopped [run_deck matching_p missing_vdd "" [mirror_cells {r 1e6} 0.75][pair_cells {r 1e7} {r 1e7}]] {vdd}
}

# passives
harness::case "passives: 0.4 MOhm and 0.3 pF read back" {
    set result [run_deck passives readback $header [passive_cells {r 4e5} {c 0.3e-12}]]
    harness::near 0.4 [figure $result resistor_mohm] 1e-6
    harness::near 0.3 [figure $result capacitor_pf] 1e-6
}
harness::case "passives: 0.3 MOhm and 0.4 pF read back the other way round" {
    set result [run_deck passives readback_swapped $header [passive_cells {r 3e5} {c 0.4e-12}]]
    harness::near 0.3 [figure $result resistor_mohm] 1e-6
    harness::near 0.4 [figure $result capacitor_pf] 1e-6
}
harness::case "passives: 0.99 nA through the resistor stops the run" {
    harness::stopped [run_deck passives resistor_0n99 $header [passive_cells {i 0.99e-9} {c 0.3e-12}]] \
        {no current through the resistor}
}
harness::case "passives: 1.01 nA through the resistor still reads" {
    set result [run_deck passives resistor_1n01 $header [passive_cells {i 1.01e-9} {c 0.3e-12}]]
    harness::near [expr {0.01 / 1.01e-9 / 1e6}] [figure $result resistor_mohm] 1e-4
}
harness::case "passives: a capacitor of 0.99 fF stops the run" {
    harness::stopped [run_deck passives capacitor_0f99 $header [passive_cells {r 4e5} {c 0.99e-15}]] \
        {no current through the capacitor}
}
harness::case "passives: a capacitor of 1.01 fF still reads" {
    set result [run_deck passives capacitor_1f01 $header [passive_cells {r 4e5} {c 1.01e-15}]]
    harness::near 0.00101 [figure $result capacitor_pf] 1e-8
}
harness::case "passives: an open resistor or capacitor stops the run" {
    harness::stopped [run_deck passives open_resistor $header [passive_cells "" {c 0.3e-12}]] \
        {no current through the resistor}
    harness::stopped [run_deck passives open_capacitor $header [passive_cells {r 4e5} ""]] \
        {no current through the capacitor}
}
harness::case "passives: a missing cell stops the run" {
    set cells ".subckt xres_w069_sq230 A B SUB\nrr A B 4e5\n.ends\n"
    harness::stopped [run_deck passives missing_cell $header $cells] {unknown subckt}
}
harness::case "passives: a missing vdd stops the run" {
    harness::stopped [run_deck passives missing_vdd "" [passive_cells {r 4e5} {c 0.3e-12}]] {vdd}
}

# feedback
proc feedback_cells {resistor} {
    return ".subckt hres_w035_sq1405_s45 A B SUB\n[branch r A B $resistor].ends\n"
}
harness::case "feedback: 0.5 and 0.45 MOhm read back" {
    foreach ohm {5e5 4.5e5} {
        set result [run_deck feedback readback_$ohm $header [feedback_cells [list r $ohm]]]
        harness::near [expr {$ohm / 1e6}] [figure $result resistor_mohm] 1e-6
    }
}
harness::case "feedback: 0.99 nA through the resistor stops the run" {
    harness::stopped [run_deck feedback resistor_0n99 $header [feedback_cells {i 0.99e-9}]] \
        {no current through the resistor}
}
harness::case "feedback: 1.01 nA through the resistor still reads" {
    set result [run_deck feedback resistor_1n01 $header [feedback_cells {i 1.01e-9}]]
    harness::near [expr {0.01 / 1.01e-9 / 1e6}] [figure $result resistor_mohm] 1e-4
}
harness::case "feedback: an open resistor stops the run" {
    harness::stopped [run_deck feedback open_resistor $header [feedback_cells ""]] {no current through the resistor}
}
harness::case "feedback: a missing cell or vdd stops the run" {
    harness::stopped [run_deck feedback missing_cell $header ".subckt hres_w035_sq1404_s45 A B SUB\nrr A B 5e5\n.ends\n"] \
        {unknown subckt}
    harness::stopped [run_deck feedback missing_vdd "" [feedback_cells {r 5e5}]] {vdd}
}

# the log is read by matching::simulate and matching::figure, and
# tests/matching_bench.test.tcl holds their cases of a garbled, empty,
# missing or doubled figure, a failed run and a missing ngspice

# schematic netlists at tt
proc schematic {args} {
    global root
    set text ""
    foreach cell $args {
        append text [read_text [file join $root build spice $cell.spice]]
    }
    return $text
}

proc tt_header {} {
    global env header
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $kit]} {
        error "no model library $kit"
    }
    return "$header\n.lib $kit tt\n.temp 27"
}

harness::case "mos: schematic at tt against 3.6 and 12.2 kOhm um" {
    set result [run_deck mos schematic_tt [tt_header] [schematic n5v_w26p84_nf400_ring p5v_w26p84_nf400_ring]]
    set nmos [figure $result ron_w_n_kohm_um]
    set pmos [figure $result ron_w_p_kohm_um]
    puts [format "  nmos %.3f kOhm um, pmos %.3f kOhm um" $nmos $pmos]
    harness::near 3.6 $nmos [expr {0.25 * 3.6}]
    harness::near 12.2 $pmos [expr {0.30 * 12.2}]
}

# No hand figure is held for the on current. At Vgs = 0 the native device
# sits within 40 mV of its threshold, where its current changes threefold
# for 50 mV of threshold, so only conduction and a ratio of 100 are held.
harness::case "bypass: schematic at tt conducts and is off at least 100 times lower" {
    set result [run_deck bypass schematic_tt [tt_header] [schematic sw_nvt_w5_l090_nf5_c2_iso]]
    set off_na [figure $result bypass_off_na]
    set on_ua [figure $result bypass_on_ua]
    puts [format "  off %.4g nA, on %.4g uA" $off_na $on_ua]
    if {!($on_ua >= 0.01)} {
        error "the array passes $on_ua uA at Vgs = 0"
    }
    if {!(100 * $off_na / 1000 <= $on_ua)} {
        error "off $off_na nA is not 100 times under on $on_ua uA"
    }
}

# The card gives 2 fF/um2 times (w + 0.15 um)(l + 0.15 um), which is
# 2 fF/um2 of area, 0.15 fF/um of perimeter and 0.045 fF. At 9.85 um that is
# 194.045 + 5.91 + 0.045 fF, or 0.2000 pF. The 1 % allowed is a third of
# the perimeter term, so a dropped perimeter term falls outside.
harness::case "passives: schematic at tt against 0.5007 MOhm and 0.2000 pF" {
    set result [run_deck passives schematic_tt [tt_header] [schematic xres_w069_sq230 mim_w9p85_l9p85]]
    set resistor [figure $result resistor_mohm]
    set capacitor [figure $result capacitor_pf]
    puts [format "  resistor %.5f MOhm, capacitor %.5f pF" $resistor $capacitor]
    set hand_mohm [expr {230 * 2177 / 1e6}]
    harness::near $hand_mohm $resistor [expr {0.02 * $hand_mohm}]
    harness::near 0.2000 $capacitor [expr {0.01 * 0.2000}]
}

# the hand figure of tests/xres.test.tcl for the same cell
harness::case "feedback: schematic at tt against 0.4999 MOhm" {
    set result [run_deck feedback schematic_tt [tt_header] [schematic hres_w035_sq1405_s45]]
    set resistor [figure $result resistor_mohm]
    puts [format "  resistor %.5f MOhm" $resistor]
    harness::near 0.49986 $resistor [expr {0.001 * 0.49986}]
}

harness::case "matching_p: schematic at tt within 2 % of 3/4 and without offset" {
    set result [run_deck matching_p schematic_tt [tt_header] \
        [schematic mr_p5v_w5_l5_nf2_r4to3_cc_ring cp_p5v_w14_l2_nf2_abba]]
    set error_pct [figure $result ratio_p_error_pct]
    set offset_mv [figure $result pair_p_offset_mv]
    puts [format "  ratio error %.4f %%, pair offset %.2g mV" $error_pct $offset_mv]
    harness::near 0 $error_pct 2
    harness::near 0 $offset_mv 0.01
}

exit [harness::finish]
