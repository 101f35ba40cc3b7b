set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests harness.tcl]
source [file join $root scripts quiescent_agree.tcl]

set cases [file join $root tests cases quiescent_agree]

proc case_file {name} {
    return [file join $::cases $name.csv]
}

harness::case "IR by hand is 1.4 VT ln 8 over 530 squares of 2580.8 Ohm" {
    set thermal [expr {8.617333262e-5 * 300.15}]
    lassign [quiescent_agree::hand] ir load total
    harness::near [expr {1e6 * 1.4 * $thermal * 2.0794415 / 1367824}] $ir 1e-5
    harness::near [expr {1e6 * 1.2 / 7742400}] $load 1e-5
    harness::near [expr {15.5 * $ir / 2 + $load}] $total 1e-9
}
harness::case "signoff's run at tt agrees, and the other corners are not read" {
    harness::near 0.894 [quiescent_agree::check [case_file signoff_run]] 0.001
}
harness::case "a hand figure just inside each bound agrees" {
    quiescent_agree::check [case_file low_inside]
    quiescent_agree::check [case_file high_inside]
}
harness::case "a hand figure just past the lower bound fails" {
    harness::refused {outside 0.75 to 1.33} {quiescent_agree::check [case_file low_past]}
}
harness::case "a hand figure just past the upper bound fails" {
    harness::refused {outside 0.75 to 1.33} {quiescent_agree::check [case_file high_past]}
}
harness::case "a simulated figure twice or half the hand one fails" {
    harness::refused {outside} {quiescent_agree::check [case_file twice]}
    harness::refused {outside} {quiescent_agree::check [case_file half]}
}
harness::case "a missing file, header or field fails" {
    harness::refused {is missing} {quiescent_agree::check [case_file absent]}
    harness::refused {header} {quiescent_agree::check [case_file no_header]}
    harness::refused {fields} {quiescent_agree::check [case_file short_line]}
}
harness::case "a quoted field with a comma is read, an open quote fails" {
    harness::near 0.894 [quiescent_agree::check [case_file quoted]] 0.001
    harness::refused {not CSV} {quiescent_agree::check [case_file open_quote]}
}
harness::case "a garbled value or another unit fails" {
    harness::refused {not a number} {quiescent_agree::check [case_file garbled]}
    harness::refused {not uA} {quiescent_agree::check [case_file wrong_unit]}
}
harness::case "no row or two rows at tt fail" {
    harness::refused {0 quiescent rows} {quiescent_agree::check [case_file no_tt]}
    harness::refused {2 quiescent rows} {quiescent_agree::check [case_file two_tt]}
}
harness::case "the script exits 1 on a failed check and 0 on a good one" {
    set result [harness::run_script scripts/quiescent_agree.tcl [case_file twice]]
    harness::equal 1 [lindex $result 0]
    set result [harness::run_script scripts/quiescent_agree.tcl [case_file signoff_run]]
    harness::equal 0 [lindex $result 0]
}

exit [harness::finish]
