# Names the nodes of an extracted cell that reach no pin.
#   tclsh scripts/floating_nodes.tcl NETLIST ...
# NETLIST is a flat netlist whose first subcircuit is the cell, as
# `signoff extract` writes it. A node reaches a pin through resistors and
# through the drains and sources of transistors. Gates, bodies, the
# substrate ends of resistors, capacitors and junctions carry no current
# to it, and a resistor of 1 GOhm or more is an extractor's stand-in for a
# node without a DC path. The command prints each node that reaches no
# port and no ground, and exits 1 when there is one and 2 on a netlist
# that it cannot read.

source [file join [file dirname [file normalize [info script]]] watch_nodes.tcl]

namespace eval floating {
    # terminals of kit devices that join each other, first match wins,
    # with the number of terminals
    variable devices {
        sky130_fd_pr__nfet_*          {4 {0 2}}
        sky130_fd_pr__pfet_*          {4 {0 2}}
        sky130_fd_pr__special_nfet_*  {4 {0 2}}
        sky130_fd_pr__special_pfet_*  {4 {0 2}}
        sky130_fd_pr__res_generic_*   {2 {0 1}}
        sky130_fd_pr__res_*           {3 {0 1}}
        sky130_fd_pr__cap_*           {2 {}}
        sky130_fd_pr__diode_*         {2 {}}
    }

    # the same for plain SPICE elements, by their first letter
    variable elements {
        m {4 {0 2}}
        c {2 {}}
        d {2 {}}
        v {2 {0 1}}
    }

    variable stand_in 1e9

    variable scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# a SPICE number with its scale suffix, as Magic writes 2.79864k
proc floating::value {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])?$} \
            $text -> number scale]} {
        error "'$text' is not a number"
    }
    if {$scale eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $scale]]}]
}

# node groups of a union-find over a dict of parents
proc floating::root {parentsVar node} {
    upvar 1 $parentsVar parents
    while {[dict get $parents $node] ne $node} {
        set node [dict get $parents $node]
    }
    return $node
}

proc floating::join_nodes {parentsVar a b} {
    upvar 1 $parentsVar parents
    set first [root parents $a]
    set second [root parents $b]
    if {$first ne $second} {
        dict set parents $second $first
    }
}

# terminal count and joined terminals of one element line, and its nodes
proc floating::element {subckts number line} {
    variable devices
    variable elements
    variable stand_in
    set words [watch::words $number $line]
    set letter [string tolower [string index [lindex $words 0] 0]]
    if {$letter eq "x"} {
        set model [lindex $words end]
        if {[dict exists $subckts [string tolower $model]]} {
            error "line $number places $model, and only a flat netlist can be read: $line"
        }
        set rule {}
        foreach {pattern terminals} $devices {
            if {[string match $pattern [string tolower $model]]} {
                set rule $terminals
                break
            }
        }
        if {$rule eq ""} {
            error "line $number places $model, which is not a known kit device: $line"
        }
        set nodes [lrange $words 1 end-1]
    } elseif {$letter eq "r"} {
        set raw [regexp -all -inline {\S+} $line]
        if {[llength $raw] < 4 || [string first = [lindex $raw 3]] >= 0} {
            error "line $number gives a resistor no value: $line"
        }
        if {[catch {value [lindex $raw 3]} resistance]} {
            error "line $number cannot be read: $resistance: $line"
        }
        foreach word [lrange $raw 4 end] {
            if {[string first = $word] < 0} {
                error "line $number cannot be read: $line"
            }
        }
        set rule [list 2 [expr {$resistance < $stand_in ? {0 1} : {}}]]
        set nodes [lrange $raw 1 2]
    } elseif {[dict exists $elements $letter]} {
        set rule [dict get $elements $letter]
        if {[llength $words] < [lindex $rule 0] + 2} {
            error "line $number gives no value or model after [lindex $rule 0] nodes: $line"
        }
        set nodes [lrange $words 1 [lindex $rule 0]]
    } else {
        error "line $number cannot be read: $line"
    }
    lassign $rule count joined
    if {[llength $nodes] != $count} {
        error "line $number gives [llength $nodes] nodes where $count are needed: $line"
    }
    return [list $nodes $joined]
}

# nodes of the cell in NETLIST that reach no port and no ground
proc floating::listed {path} {
    set subckts [watch::read_netlist $path]
    set cell [lindex [dict values $subckts] 0]
    set parents [dict create 0 0]
    set shown [dict create]
    foreach port [dict get $cell ports] {
        set key [string tolower $port]
        dict set parents $key $key
        dict set shown $key $port
        join_nodes parents 0 $key
    }
    if {[llength [dict get $cell lines]] == 0} {
        error "$path: [dict get $cell name] holds no element"
    }
    foreach entry [dict get $cell lines] {
        lassign $entry number line
        lassign [element $subckts $number $line] nodes joined
        set keys {}
        foreach node $nodes {
            set key [string tolower $node]
            if {![dict exists $parents $key]} {
                dict set parents $key $key
                dict set shown $key $node
            }
            lappend keys $key
        }
        if {[llength $joined] == 2} {
            join_nodes parents [lindex $keys [lindex $joined 0]] [lindex $keys [lindex $joined 1]]
        }
    }
    set held [root parents 0]
    set found {}
    dict for {key node} $shown {
        if {[root parents $key] ne $held} {
            lappend found $node
        }
    }
    return [lsort -dictionary $found]
}

proc floating::main {arguments} {
    if {[llength $arguments] < 1} {
        error "usage: floating_nodes.tcl NETLIST ..."
    }
    set results {}
    foreach path $arguments {
        lappend results $path [listed $path]
    }
    set status 0
    foreach {path found} $results {
        set name [file rootname [file tail $path]]
        foreach node $found {
            puts "floating: $name $node"
            set status 1
        }
        if {[llength $found] == 0} {
            puts "$name: every node reaches a pin"
        }
    }
    return $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {floating::main $argv} status]} {
        puts stderr "floating_nodes: $status"
        exit 2
    }
    exit $status
}
