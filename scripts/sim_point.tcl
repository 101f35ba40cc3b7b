#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "sim_point: $message"
    exit 1
}

# arguments
set run ""
set netlist ""
while {[llength $argv] > 0} {
    set argv [lassign $argv word]
    if {$word eq "-run"} {
        if {[llength $argv] == 0} {
            fail "-run needs a folder name"
        }
        set argv [lassign $argv run]
    } elseif {$netlist eq ""} {
        set netlist $word
    } else {
        fail "unexpected argument '$word'"
    }
}
if {$netlist eq ""} {
    fail "usage: tclsh scripts/sim_point.tcl ?-run NAME? NETLIST"
}

# kit
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    fail "PDK_ROOT is not set"
}
set kit sky130A
if {[info exists env(PDK)] && $env(PDK) ne ""} {
    set kit $env(PDK)
}
set kit_folder [file join $env(PDK_ROOT) $kit]
if {![file isdirectory $kit_folder]} {
    fail "process kit '$kit' not found (no folder $kit_folder)"
}
set library [file join $kit_folder libs.tech combined sky130.lib.spice]
if {![file readable $library]} {
    fail "process kit '$kit' has no model library $library"
}

# netlist text
if {![file isfile $netlist] || ![file readable $netlist]} {
    fail "netlist $netlist is missing or unreadable"
}
if {[catch {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
} message]} {
    fail "netlist $netlist cannot be read: $message"
}

# join continuation lines
set lines {}
set number 0
foreach line [split $text \n] {
    incr number
    set line [string trim $line]
    if {[string index $line 0] eq "+" && [llength $lines] > 0} {
        lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
    } else {
        lappend lines [list $number $line]
    }
}

# parse the cell
set cell ""
set ended 0
set devices {}
foreach entry $lines {
    lassign $entry number line
    set where "$netlist line $number"
    if {$line eq "" || [string index $line 0] eq "*"} {
        continue
    }
    if {[catch {llength $line}]} {
        fail "$where is unparsable: $line"
    }
    set keyword [string tolower [lindex $line 0]]

    if {$keyword eq ".subckt"} {
        if {$cell ne ""} {
            fail "$where opens a second .subckt"
        }
        set cell [lindex $line 1]
        set ports [lrange $line 2 end]
        if {$ports ne {D G S B}} {
            fail "$where has ports '$ports', expected exactly 'D G S B'"
        }
        if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
            fail "$where has an unusable cell name '$cell'"
        }
        continue
    }
    if {$keyword eq ".ends"} {
        if {$cell eq "" || $ended} {
            fail "$where has .ends without a .subckt"
        }
        set ended 1
        continue
    }
    if {$keyword eq ".end"} {
        continue
    }
    if {$cell eq ""} {
        fail "$netlist has no .subckt line before line $number"
    }
    if {$ended} {
        fail "$where stands after .ends: $line"
    }

    # device line
    if {![regexp -nocase {^[xm]} $keyword] || [llength $line] < 7} {
        fail "$where is unparsable: $line"
    }
    set nodes [lrange $line 1 4]
    if {[lrange $nodes 1 end] ni {{G S B} {G D B}} || [lindex $nodes 0] ni {D S}} {
        fail "$where connects '$nodes', expected one transistor across D G S B"
    }
    set model [lindex $line 5]
    if {![regexp {^sky130_fd_pr__([np])fet_\w+$} $model -> polarity]} {
        fail "$where has model '$model', expected sky130_fd_pr__nfet_* or sky130_fd_pr__pfet_*"
    }
    set values [dict create]
    foreach pair [lrange $line 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $pair -> key value]} {
            fail "$where has an unparsable parameter '$pair'"
        }
        set key [string tolower $key]
        if {$key in {m mult}} {
            fail "$where sets $key, which would hide width from the sum"
        }
        if {$key ni {w l nf ad as pd ps nrd nrs sa sb sd}} {
            fail "$where has an unknown parameter '$key'"
        }
        if {![string is double -strict $value] || $value <= 0} {
            fail "$where has a non-numeric or non-positive $key '$value'"
        }
        dict set values $key $value
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            fail "$where has no $key="
        }
    }
    lappend devices [list $model $polarity [dict get $values w] [dict get $values l]]
}
if {$cell eq ""} {
    fail "$netlist has no .subckt line"
}
if {!$ended} {
    fail "$netlist has no .ends line"
}
if {[llength $devices] == 0} {
    fail "$netlist has no device line"
}

# one model and one length
lassign [lindex $devices 0] model polarity width length
set width 0.0
foreach device $devices {
    lassign $device line_model line_polarity line_width line_length
    if {$line_model ne $model} {
        fail "$netlist mixes models $model and $line_model"
    }
    if {$line_length != $length} {
        fail "$netlist mixes lengths $length and $line_length"
    }
    set width [expr {$width + $line_width}]
}

# run folder
if {$run eq ""} {
    set run $cell
}
if {![regexp {^[A-Za-z0-9_][A-Za-z0-9_.-]*$} $run]} {
    fail "run folder name '$run' is not a plain name"
}
set folder [file join build sim $run]
file delete -force $folder
file mkdir $folder
file copy $netlist [file join $folder dut.spice]

# bias
if {$polarity eq "n"} {
    set bias {
vs s 0 0
vg g 0 2
vd d 0 0.05
}
} else {
    set bias {
vs s 0 2
vg g 0 0
vd d 0 1.95
}
}

# deck
set deck [file join $folder point.spice]
set channel [open $deck w]
puts $channel "* $cell: Ron at Vgs = 2 V, abs(Vds) = 50 mV, tt, 27 C"
puts $channel ".lib $library tt"
puts $channel ".include dut.spice"
puts $channel ".temp 27"
puts $channel ".options reltol=1e-4 abstol=1e-15 vntol=1e-7 gmin=1e-12 itl1=200"
puts $channel "xdut d g s s $cell"
puts $channel [string trim $bias]
puts $channel ".control"
puts $channel "set num_threads=1"
puts $channel "set numdgt=8"
puts $channel "op"
puts $channel "print i(vd)"
puts $channel ".endc"
puts $channel ".end"
close $channel

# simulate
if {[auto_execok ngspice] eq ""} {
    fail "ngspice is not on PATH"
}
set log [file join $folder ngspice.log]

# ngspice runs inside the run folder because it drops its model check
# files (bsim4v5.out and the like) into the working directory.
set home [pwd]
cd $folder
set status 0
if {[catch {exec ngspice -b point.spice >& ngspice.log} message options]} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        set status [lindex $code 2]
    } else {
        cd $home
        fail "ngspice could not be run: $message"
    }
}
cd $home

# read the log
set channel [open $log r]
set output [read $channel]
close $channel
set errors {}
set current ""
foreach line [split $output \n] {
    set line [string trim $line]
    if {[regexp -nocase {error|fatal|could not|not available|aborted|no simulations run|singular|timestep too small|failed|^model \S+ of device} $line]} {
        lappend errors $line
    }
    if {[regexp {^i\(vd\)\s*=\s*(\S+)$} $line -> value]} {
        if {$current ne ""} {
            fail "ngspice printed the drain current twice (see $log)"
        }
        set current $value
    }
}
if {[llength $errors] > 0} {
    fail "ngspice reported [join [lrange $errors 0 4] { / }] (exit status $status, model $model, w = $width um, l = $length um, see $log)"
}
if {$status != 0} {
    fail "ngspice exited with status $status (see $log)"
}
if {$current eq ""} {
    fail "ngspice printed no drain current (see $log)"
}
if {![string is double -strict $current]} {
    fail "ngspice printed a garbled drain current '$current' (see $log)"
}

# result
if {$polarity eq "n"} {
    set drain_current [expr {-$current}]
} else {
    set drain_current $current
}
if {!($drain_current > 0)} {
    fail "drain current $drain_current A is not positive (see $log)"
}
set resistance [expr {0.05 / $drain_current}]
puts "cell = $cell"
puts "model = $model"
puts "w_um = $width"
puts "l_um = $length"
puts [format "id_a = %.6g" $drain_current]
puts [format "ron_ohm = %.6g" $resistance]
puts [format "ron_w_kohm_um = %.6g" [expr {$resistance * $width / 1000.0}]]
exit 0
