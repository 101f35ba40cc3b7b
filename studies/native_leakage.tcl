#!/usr/bin/env tclsh
# Operating points of nfet_03v3_nvt at the three corners, for the bypass
# devices MB1 and MB2. Run from the project root:
#   tclsh studies/native_leakage.tcl ?tt ss_cold ff_hot?

namespace eval study {
    variable corners {
        tt      {process tt temp 27}
        ss_cold {process ss temp -40}
        ff_hot  {process ff temp 85}
    }

    variable figures {
        w10_vds1_ua_per_um smallest_vds2_na mb2_w16_vgs0_ua
        mb2_w16_standby_ua vs_standby_v
        mb2_w16_locked_ua mb2_w16_start_ua run_w100_vneg0v8_pa run_w100_vneg1v0_pa
    }
}

# instance nodes are drain, gate, source and body, sizes in um
proc study::deck {corner library} {
    variable corners
    variable figures
    set process [dict get $corners $corner process]
    set temp [dict get $corners $corner temp]
    return [string map [list @LIB@ $library @PROCESS@ $process @TEMP@ $temp @CORNER@ $corner \
        @FIGURES@ [join $figures]] {* nfet_03v3_nvt operating points, @CORNER@
.lib @LIB@ @PROCESS@
.temp @TEMP@
.options reltol=1e-5 abstol=1e-18 gmin=1e-15

* W = 10 um at Vgs = 0, Vds = 1 V
x10 d10 0 0 0 sky130_fd_pr__nfet_03v3_nvt w=10 l=0.9
vd10 d10 0 1

* smallest native the models allow at Vgs = 0, Vds = 2 V
xmin dmin 0 0 0 sky130_fd_pr__nfet_03v3_nvt w=0.42 l=0.9
vdmin dmin 0 2

* MB2 of 16 um with the source stopped and VNEG at 0 V, VOUT at 2 V: gate and
* body at 0 V with VS held at ground, then diode-connected over a 16 um MB1
x16 d16 0 0 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9
vd16 d16 0 2
xpair dpair vspair vspair 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9
xpairb vspair 0 0 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9
vdpair dpair 0 2

* MB2 after a brown-out with its gate left at VNEG = 0 V: VS at 1.6 V, VOUT at 0.7 V
xlock dlock 0 slock 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9
vdlock dlock 0 1.6
vslock slock 0 0.7

* the same in start mode, gate at VS
xstart dstart dstart sstart 0 sky130_fd_pr__nfet_03v3_nvt w=16 l=0.9
vdstart dstart 0 1.6
vsstart sstart 0 0.7

* run mode, 100 um, gate and body at VNEG, source at 0 V and drain at 2 V
xrun8 drun8 g8 0 g8 sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9
vdrun8 drun8 0 2
vg8 g8 0 -0.8
xrun10 drun10 g10 0 g10 sky130_fd_pr__nfet_03v3_nvt w=100 l=0.9
vdrun10 drun10 0 2
vg10 g10 0 -1.0

.control
set num_threads=1
set numdgt=6
op
* a drain source reads negative while the device sinks current
let w10_vds1_ua_per_um = -i(vd10) * 1e6 / 10
let smallest_vds2_na = -i(vdmin) * 1e9
let mb2_w16_vgs0_ua = -i(vd16) * 1e6
let mb2_w16_standby_ua = -i(vdpair) * 1e6
let vs_standby_v = v(vspair)
let mb2_w16_locked_ua = -i(vdlock) * 1e6
let mb2_w16_start_ua = -i(vdstart) * 1e6
let run_w100_vneg0v8_pa = -i(vdrun8) * 1e12
let run_w100_vneg1v0_pa = -i(vdrun10) * 1e12
print @FIGURES@
.endc
.end
}]
}

# figures from an ngspice log; any error, a missing or a garbled figure fails
proc study::read_log {text} {
    variable figures
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {error|fatal|could not|aborted|no simulations run|singular|failed} $line]} {
            error "ngspice reported '[string trim $line]'"
        }
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $figures} {
            if {[dict exists $values $name]} {
                error "$name is printed twice"
            }
            if {![string is double -strict $value]} {
                error "$name reads '$value', which is not a number"
            }
            dict set values $name $value
        }
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            error "no $name in the log"
        }
    }
    return $values
}

proc study::run {corner} {
    global env
    variable corners
    if {![dict exists $corners $corner]} {
        error "unknown corner $corner (known: [join [dict keys $corners] {, }])"
    }
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "no model library $library"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set folder [file join build study native_leakage $corner]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.spice] w]
    puts $channel [study::deck $corner $library]
    close $channel

    # ngspice leaves its model check files in the working folder
    set home [pwd]
    cd $folder
    set failed [catch {exec ngspice -b deck.spice >& ngspice.log}]
    cd $home
    set channel [open [file join $folder ngspice.log] r]
    set text [read $channel]
    close $channel
    if {$failed} {
        error "ngspice failed at $corner (see $folder/ngspice.log)"
    }
    return [study::read_log $text]
}

if {[info script] eq $argv0} {
    set chosen [expr {[llength $argv] ? $argv : [dict keys $study::corners]}]
    if {[catch {
        set table {}
        foreach corner $chosen {
            lappend table $corner [study::run $corner]
        }
    } message]} {
        puts stderr "native_leakage: $message"
        exit 1
    }
    set header [format "%-28s" figure]
    foreach corner [dict keys $table] {
        append header [format " %10s" $corner]
    }
    puts $header
    foreach name $study::figures {
        set row [format "%-28s" $name]
        foreach {corner values} $table {
            append row [format " %10.4g" [dict get $values $name]]
        }
        puts $row
    }
    exit 0
}
