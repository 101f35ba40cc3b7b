#!/usr/bin/env tclsh

namespace eval offset_agree {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable samples 40
    variable low 0.7
    variable high 1.4
    variable temp_c 27

    # index picks eta and ratio from delta_v's defaults
    variable comparators {
        COMP1 {figure offset_n_mv index 1 cell ubc_n
               parts {pair nfet_g5v0d10v5}}
        COMP2 {figure offset_p_mv index 2 cell ubc_p
               parts {pair pfet_g5v0d10v5 mirror nfet_g5v0d10v5}}
    }
    variable parts {
        pair   {prefix cp_ devices {XA XB}}
        mirror {prefix mr_ devices {XIN XOUT}}
    }
}

source [file join $offset_agree::root scripts delta_v.tcl]
source [file join $offset_agree::root studies matching.tcl]

proc offset_agree::read_text {path what} {
    if {![file isfile $path]} {
        error "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# plain decimals only, through the parser of the delta_v script
proc offset_agree::number {text what} {
    set value [delta_v::decimal $text]
    if {$value eq ""} {
        error "$what is not a number: '$text'"
    }
    return $value
}

# sample logs
# A figure line is read as signoff reads it (any case, an optional plot
# prefix such as tran1.), but the rest of the line must be the number
# alone, so that a unit or a meas annotation after it is refused.
proc offset_agree::read_figure {path name} {
    set found {}
    foreach line [split [read_text $path "sample log"] \n] {
        if {[regexp -nocase "^\\s*(?:(?:const|\[a-z\]+\\d+)\\.)?$name\\s*=\\s*(.*?)\\s*\$" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "sample log $path has no $name"
    }
    if {[llength $found] > 1} {
        error "sample log $path prints $name [llength $found] times"
    }
    return [number [lindex $found 0] "$name in $path"]
}

proc offset_agree::read_samples {folder} {
    variable samples
    variable comparators
    if {![file isdirectory $folder]} {
        error "run folder $folder is missing"
    }
    set expected {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        lappend expected tt_sample_$sample
    }
    foreach path [lsort -dictionary [glob -nocomplain -directory $folder tt_sample_*]] {
        if {[file tail $path] ni $expected} {
            error "run folder $folder holds [file tail $path], beyond the $samples samples expected"
        }
    }

    set values {}
    foreach name $expected {
        set path [file join $folder $name run.log]
        dict for {comparator settings} $comparators {
            set figure [dict get $settings figure]
            dict lappend values $figure [read_figure $path $figure]
        }
    }
    return $values
}

# mean and sigma with n - 1, the sigma of the matching study
proc offset_agree::statistics {values} {
    set sigma [matching::sigma $values]
    return [list [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}] $sigma]
}

# kit constants
proc offset_agree::default_models {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    file join $env(PDK_ROOT) sky130A libs.tech combined continuous models_global.spice
}

proc offset_agree::mismatch_constant {path model} {
    set name sw_mm_vth0_sky130_fd_pr__$model
    set found {}
    foreach line [split [read_text $path "models file"] \n] {
        if {[regexp {^\s*\*} $line]} {
            continue
        }
        regsub {;.*} $line "" line
        if {[regexp "(?:^|\[\\s+\])$name\\s*=\\s*(\\S*)" $line -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] == 0} {
        error "models file $path has no $name"
    }
    if {[llength $found] > 1} {
        error "models file $path sets $name [llength $found] times"
    }
    set value [number [lindex $found 0] "$name in $path"]
    if {$value <= 0} {
        error "$name in $path is not positive: [lindex $found 0]"
    }
    return $value
}

# netlists
# Continuation lines are joined and comments dropped, then each subcircuit
# is kept as its list of lines.
proc offset_agree::subcircuits {path} {
    set lines {}
    foreach line [split [read_text $path netlist] \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } elseif {![regexp {^\s*\*} $line] && [string trim $line] ne ""} {
            lappend lines [string trim $line]
        }
    }
    set cells {}
    set name ""
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> opened]} {
            if {[dict exists $cells $opened]} {
                error "netlist $path defines $opened twice"
            }
            set name $opened
            dict set cells $name {}
        } elseif {[regexp -nocase {^\.ends\M} $line]} {
            set name ""
        } elseif {$name ne ""} {
            dict lappend cells $name $line
        }
    }
    return $cells
}

proc offset_agree::device {path cell lines name model} {
    set found [lsearch -all -inline -regexp -nocase $lines "^$name\\s"]
    if {[llength $found] == 0} {
        error "subcircuit $cell in $path has no $name line"
    }
    if {[llength $found] > 1} {
        error "subcircuit $cell in $path has [llength $found] $name lines"
    }
    set words [regexp -all -inline {\S+} [lindex $found 0]]
    set where "$name of $cell in $path"
    if {[lindex $words 5] ne "sky130_fd_pr__$model"} {
        error "$where is '[lindex $words 5]', not sky130_fd_pr__$model"
    }
    set size {}
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(.*)$} $word -> key value]} {
            error "$where does not parse at '$word'"
        }
        set key [string tolower $key]
        if {$key ni {w l}} {
            error "$where sets $key, which the hand figure does not take"
        }
        if {[dict exists $size $key]} {
            error "$where sets $key twice"
        }
        set value [number $value "$key of $where"]
        if {$value <= 0} {
            error "$key of $where is not positive"
        }
        dict set size $key $value
    }
    foreach key {w l} {
        if {![dict exists $size $key]} {
            error "$where has no $key"
        }
    }
    return [list [dict get $size w] [dict get $size l]]
}

# width and length of one part of a comparator, whose two devices must be
# of one size
proc offset_agree::part_size {path cells top part model} {
    variable parts
    set prefix [dict get $parts $part prefix]
    set placed {}
    foreach line [dict get $cells $top] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $words 0]] && [string match $prefix* [lindex $words end]]} {
            lappend placed [lindex $words end]
        }
    }
    if {[llength $placed] != 1} {
        error "subcircuit $top in $path places [llength $placed] $prefix* cells, not one"
    }
    set cell [lindex $placed 0]
    if {![dict exists $cells $cell]} {
        error "netlist $path has no subcircuit $cell"
    }
    set sizes {}
    foreach name [dict get $parts $part devices] {
        lappend sizes [device $path $cell [dict get $cells $cell] $name $model]
    }
    if {[lindex $sizes 0] ne [lindex $sizes 1]} {
        error "[join [dict get $parts $part devices] { and }] of $cell in $path differ in size: [join $sizes { and }]"
    }
    return [lindex $sizes 0]
}

# {COMP1 {pair {nfet_g5v0d10v5 16 4}} ...}
proc offset_agree::read_sizes {netlists} {
    variable comparators
    set sizes {}
    dict for {comparator settings} $comparators {
        set top [dict get $settings cell]
        set path [file join $netlists $top.spice]
        set cells [subcircuits $path]
        if {![dict exists $cells $top]} {
            error "netlist $path has no subcircuit $top"
        }
        foreach {part model} [dict get $settings parts] {
            dict set sizes $comparator $part [list $model {*}[part_size $path $cells $top $part $model]]
        }
    }
    return $sizes
}

# gate slopes
# The first part of each device type gives the size at which its slope is
# taken.
proc offset_agree::slope_sizes {sizes} {
    set chosen {}
    dict for {comparator parts} $sizes {
        dict for {part size} $parts {
            lassign $size model width length
            if {![dict exists $chosen $model]} {
                dict set chosen $model [list $width $length]
            }
        }
    }
    return $chosen
}

# n UT from Vgs of a diode at 30 nA and at 60 nA, in mV
proc offset_agree::measure_slopes {folder sizes} {
    set chosen [slope_sizes $sizes]
    lassign [dict get $chosen nfet_g5v0d10v5] nfet_width nfet_length
    lassign [dict get $chosen pfet_g5v0d10v5] pfet_width pfet_length
    set body [string map [list @NW@ $nfet_width @NL@ $nfet_length @PW@ $pfet_width @PL@ $pfet_length] {
xn30 n30 n30 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=@NW@ l=@NL@
xn60 n60 n60 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=@NW@ l=@NL@
in30 0 n30 30n
in60 0 n60 60n

vtop top 0 {vdd}
xp30 p30 p30 top top sky130_fd_pr__pfet_g5v0d10v5 w=@PW@ l=@PL@
xp60 p60 p60 top top sky130_fd_pr__pfet_g5v0d10v5 w=@PW@ l=@PL@
ip30 p30 0 30n
ip60 p60 0 60n

.control
set num_threads=1
op
let nfet_slope_mv = 1e3 * (v(n60) - v(n30)) / ln(2)
let pfet_slope_mv = 1e3 * (v(p30) - v(p60)) / ln(2)
echo "nfet_slope_mv = $&nfet_slope_mv"
echo "pfet_slope_mv = $&pfet_slope_mv"
.endc
.end
}]
    set names {nfet_slope_mv pfet_slope_mv}
    set result [matching::simulate $folder "gate slopes at 30 nA and 60 nA" [matching::header tt] "" \
        $body $names]
    set errors [lsearch -all -inline -regexp [split [dict get $result log] \n] \
        {^\s*(Error|ERROR|Fatal|FATAL)\M|simulation\(s\) aborted|Timestep too small|no such command}]
    set status [dict get $result status]
    if {$status != 0} {
        error "gate slope run in $folder: ngspice exited with $status: [join [lrange $errors 0 2] {; }]"
    }
    if {[llength $errors] > 0} {
        error "ngspice reported errors in $folder: [join [lrange $errors 0 2] {; }]"
    }
    set slopes {}
    foreach model {nfet_g5v0d10v5 pfet_g5v0d10v5} name $names {
        if {[catch {matching::figure $result $name} value]} {
            error "gate slope run in $folder: $value"
        }
        if {$value <= 0} {
            error "gate slope run in $folder: $name is not positive: $value"
        }
        dict set slopes $model $value
    }
    return $slopes
}

# hand figures
proc offset_agree::source_slope {comparator} {
    variable comparators
    variable temp_c
    set eta [dict get $delta_v::defaults eta[dict get $comparators $comparator index]]
    expr {[delta_v::parse_eta $eta] * [delta_v::thermal_voltage $temp_c]}
}

proc offset_agree::expected_mean {comparator} {
    variable comparators
    variable temp_c
    set index [dict get $comparators $comparator index]
    delta_v::offset_mv [dict get $delta_v::defaults eta$index] [dict get $delta_v::defaults ratio$index] $temp_c
}

# sigma in mV from constants in V um and slopes in mV
proc offset_agree::expected_sigma {comparator sizes constants slopes} {
    set source [source_slope $comparator]
    set sum 0.0
    dict for {part size} [dict get $sizes $comparator] {
        lassign $size model width length
        set threshold [expr {[dict get $constants $model] * sqrt(2.0 / ($width * $length))}]
        set term [expr {$source / (1e-3 * [dict get $slopes $model]) * $threshold}]
        set sum [expr {$sum + $term ** 2}]
    }
    expr {1e3 * sqrt($sum)}
}

# comparison
proc offset_agree::verdict {measured expected} {
    variable low
    variable high
    if {$expected == 0.0} {
        error "the expected figure is 0, so no ratio can be taken"
    }
    set ratio [expr {$measured / $expected}]
    if {$ratio <= 0.0} {
        return [list $ratio "fail, opposite sign"]
    }
    if {$ratio < $low} {
        return [list $ratio "fail, below $low"]
    }
    if {$ratio > $high} {
        return [list $ratio "fail, above $high"]
    }
    return [list $ratio pass]
}

# rows of {comparator statistic measured expected ratio verdict}
proc offset_agree::compare {values sizes constants slopes} {
    variable comparators
    set rows {}
    dict for {comparator settings} $comparators {
        lassign [statistics [dict get $values [dict get $settings figure]]] mean sigma
        set expected [expected_mean $comparator]
        lappend rows [list $comparator mean $mean $expected {*}[verdict $mean $expected]]
        set expected [expected_sigma $comparator $sizes $constants $slopes]
        lappend rows [list $comparator sigma $sigma $expected {*}[verdict $sigma $expected]]
    }
    return $rows
}

proc offset_agree::table {rows} {
    set lines [list [format "%-10s %-9s %12s %12s %7s  %s" comparator statistic \
        measured_mv expected_mv ratio verdict]]
    foreach row $rows {
        lappend lines [format "%-10s %-9s %12.3f %12.3f %7.3f  %s" {*}$row]
    }
    join $lines \n
}

proc offset_agree::failures {rows} {
    set failed {}
    foreach row $rows {
        if {[lindex $row 5] ne "pass"} {
            lappend failed "[lindex $row 0] [lindex $row 1]"
        }
    }
    return $failed
}

# slopes empty means they are measured in folder
proc offset_agree::check {run_folder netlists models folder {slopes ""}} {
    set values [read_samples $run_folder]
    set sizes [read_sizes $netlists]
    set constants {}
    foreach model {nfet_g5v0d10v5 pfet_g5v0d10v5} {
        dict set constants $model [mismatch_constant $models $model]
    }
    if {$slopes eq ""} {
        set slopes [measure_slopes $folder $sizes]
    }
    compare $values $sizes $constants $slopes
}

proc offset_agree::main {arguments} {
    variable root
    set netlists [file join $root build spice]
    set models ""
    while {[llength $arguments] > 1} {
        set arguments [lassign $arguments flag value]
        switch -- $flag {
            -netlists {set netlists $value}
            -models {set models $value}
            default {error "bad option \"$flag\": must be -netlists or -models"}
        }
    }
    if {[llength $arguments] != 1 || [string match -* [lindex $arguments 0]]} {
        error "usage: tclsh scripts/offset_agree.tcl ?-netlists FOLDER? ?-models FILE? RUN_FOLDER"
    }
    if {$models eq ""} {
        set models [default_models]
    }
    check [file normalize [lindex $arguments 0]] [file normalize $netlists] [file normalize $models] \
        [file join $root build offset_agree slopes]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {offset_agree::main $argv} rows]} {
        puts stderr "offset_agree: $rows"
        exit 1
    }
    puts [offset_agree::table $rows]
    set failed [offset_agree::failures $rows]
    if {[llength $failed] > 0} {
        puts stderr "offset_agree: [join $failed {, }] outside $offset_agree::low to\
            $offset_agree::high of the hand figures"
        exit 1
    }
}
