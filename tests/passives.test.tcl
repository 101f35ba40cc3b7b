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
    harness::equal 1 [expr {[llength [passives::cells xres]] >= 1 && [llength [passives::cells mimcap]] >= 1}]
    harness::refused {the sweep has no nokit cell} {passives::cells nokit}
}

exit [harness::finish]
