# Lists the nodes of a block whose only DC path runs through res_xhigh_po,
# and checks that a testbench deck watches them.
#   tclsh scripts/watch_nodes.tcl NETLIST [INSTANCE]
#   tclsh scripts/watch_nodes.tcl -deck DECK NETLIST ...
# NETLIST is a block netlist as scripts/netlist.tcl -block writes it, whose
# first subcircuit is the block. The first form prints each listed node,
# named from INSTANCE when one is given. The second prints each listed node
# of a block instance in DECK that no "foreach node" line of the deck names,
# and exits 1 when there is one.

namespace eval watch {
    # terminal kinds of kit devices, first match wins: xhigh is a
    # res_xhigh_po body end, dc any other DC path, and gate, cap and
    # substrate terminals carry no DC current
    variable devices {
        sky130_fd_pr__res_xhigh_po*   {xhigh xhigh substrate}
        sky130_fd_pr__res_generic_po* {dc dc}
        sky130_fd_pr__res_*           {dc dc substrate}
        sky130_fd_pr__cap_mim_m3_*    {cap cap}
        sky130_fd_pr__nfet_*          {dc gate dc dc}
        sky130_fd_pr__pfet_*          {dc gate dc dc}
        sky130_fd_pr__special_nfet_*  {dc gate dc dc}
        sky130_fd_pr__special_pfet_*  {dc gate dc dc}
        sky130_fd_pr__diode_*         {dc dc}
    }

    # the same for plain SPICE elements, by their first letter
    variable elements {
        m {dc gate dc dc}
        r {dc dc}
        c {cap cap}
        d {dc dc}
    }
}

proc watch::read_text {path} {
    if {![file isfile $path]} {
        error "no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# lines with their continuations joined, each as {number text}; comments
# and blank lines are dropped
proc watch::lines {text} {
    set joined {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $joined] == 0} {
                error "line $number continues nothing: $line"
            }
            lset joined end 1 "[lindex $joined end 1] [string range $line 1 end]"
            continue
        }
        lappend joined [list $number $line]
    }
    return $joined
}

# words of a line without its trailing name=value parameters
proc watch::words {number line} {
    set words [regexp -all -inline {\S+} $line]
    while {[llength $words] > 0 && [string first = [lindex $words end]] >= 0} {
        set words [lrange $words 0 end-1]
    }
    foreach word $words {
        if {[string first = $word] >= 0} {
            error "line $number cannot be read: $line"
        }
    }
    return $words
}

# subcircuits by lower-case name, each a dict of name, ports and lines;
# the first one read is the block
proc watch::read_netlist {path} {
    set subckts [dict create]
    set inside ""
    foreach entry [lines [read_text $path]] {
        lassign $entry number line
        set words [words $number $line]
        set keyword [string tolower [lindex $words 0]]
        switch -glob -- $keyword {
            .subckt {
                if {$inside ne ""} {
                    error "line $number opens a subcircuit inside [dict get $subckts $inside name]: $line"
                }
                if {[llength $words] < 2} {
                    error "line $number names no subcircuit: $line"
                }
                set name [lindex $words 1]
                set inside [string tolower $name]
                if {[dict exists $subckts $inside]} {
                    error "line $number defines $name twice"
                }
                dict set subckts $inside [dict create name $name ports [lrange $words 2 end] lines {}]
            }
            .ends {
                if {$inside eq ""} {
                    error "line $number closes no subcircuit: $line"
                }
                set inside ""
            }
            .end {}
            .* {
                error "line $number cannot be read: $line"
            }
            default {
                if {$inside eq ""} {
                    error "line $number stands outside any subcircuit: $line"
                }
                dict with subckts $inside {
                    lappend lines [list $number $line]
                }
            }
        }
    }
    if {$inside ne ""} {
        error "$path: [dict get $subckts $inside name] has no .ends"
    }
    if {[dict size $subckts] == 0} {
        error "$path holds no subcircuit"
    }
    return $subckts
}

proc watch::device_kinds {model} {
    variable devices
    foreach {pattern kinds} $devices {
        if {[string match $pattern [string tolower $model]]} {
            return $kinds
        }
    }
    return ""
}

# Marks every terminal of a subcircuit, flattened below it. Nodes are
# keyed in lower case, as ngspice reads them, and shown as first written.
proc watch::walk {subckts key prefix map stack kindsVar shownVar} {
    variable elements
    upvar 1 $kindsVar kinds $shownVar shown
    if {$key in $stack} {
        error "[dict get $subckts $key name] places itself"
    }
    lappend stack $key
    foreach entry [dict get $subckts $key lines] {
        lassign $entry number line
        set words [words $number $line]
        set letter [string tolower [string index [lindex $words 0] 0]]
        set instance [lindex $words 0]
        if {$letter eq "x"} {
            if {[llength $words] < 3} {
                error "line $number cannot be read: $line"
            }
            set model [lindex $words end]
            set nodes [lrange $words 1 end-1]
            set child [string tolower $model]
            if {[dict exists $subckts $child]} {
                set ports [dict get $subckts $child ports]
                if {[llength $ports] != [llength $nodes]} {
                    error "line $number gives $model [llength $nodes] nodes for [llength $ports] ports: $line"
                }
                set inner [dict create]
                foreach port $ports node $nodes {
                    dict set inner [string tolower $port] [resolve $node $prefix $map shown]
                }
                walk $subckts $child "$prefix$instance." $inner $stack kinds shown
                continue
            }
            set terminals [device_kinds $model]
            if {$terminals eq ""} {
                error "line $number places $model, which is neither a subcircuit of the netlist nor a known kit device"
            }
        } elseif {[dict exists $elements $letter]} {
            set terminals [dict get $elements $letter]
            set nodes [lrange $words 1 [llength $terminals]]
        } else {
            error "line $number cannot be read: $line"
        }
        if {[llength $nodes] != [llength $terminals]} {
            error "line $number gives [llength $nodes] nodes where [llength $terminals] are needed: $line"
        }
        foreach node $nodes kind $terminals {
            dict lappend kinds [resolve $node $prefix $map shown] $kind
        }
    }
}

proc watch::resolve {node prefix map shownVar} {
    upvar 1 $shownVar shown
    set local [string tolower $node]
    if {[dict exists $map $local]} {
        return [dict get $map $local]
    }
    if {$local eq "0"} {
        return 0
    }
    set key [string tolower $prefix]$local
    if {![dict exists $shown $key]} {
        dict set shown $key $prefix$node
    }
    return $key
}

# nodes of the block that touch a res_xhigh_po body and no other DC path;
# a port of the block is a DC path
proc watch::listed {path} {
    set subckts [read_netlist $path]
    set block [lindex [dict keys $subckts] 0]
    set kinds [dict create 0 dc]
    set shown [dict create]
    set map [dict create]
    foreach port [dict get $subckts $block ports] {
        set key [string tolower $port]
        dict set map $key $key
        dict set shown $key $port
        dict lappend kinds $key dc
    }
    walk $subckts $block "" $map {} kinds shown
    set found {}
    dict for {key terminals} $kinds {
        if {"xhigh" in $terminals && "dc" ni $terminals} {
            lappend found [dict get $shown $key]
        }
    }
    return [lsort -dictionary $found]
}

proc watch::block_name {path} {
    return [dict get [lindex [dict values [read_netlist $path]] 0] name]
}

# lines of a deck outside and inside its .control section, without the
# title line
proc watch::deck_parts {text} {
    set circuit {}
    set control {}
    set part circuit
    set first [string first \n $text]
    if {$first < 0} {
        error "the deck holds only a title line"
    }
    foreach entry [lines "*[string range $text $first end]"] {
        lassign $entry number line
        switch -regexp -- [string tolower $line] {
            {^\.control\s*$} {set part control}
            {^\.endc\s*$} {set part circuit}
            default {lappend $part $entry}
        }
    }
    if {[llength $control] == 0} {
        error "the deck has no .control section"
    }
    return [list $circuit $control]
}

# instances of the given blocks in a deck, as {instance block} pairs
proc watch::instances {text blocks} {
    set lower [lmap block $blocks {string tolower $block}]
    set found {}
    set inside ""
    foreach entry [lindex [deck_parts $text] 0] {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            set inside [lindex $words 1]
            continue
        }
        if {$keyword eq ".ends"} {
            set inside ""
            continue
        }
        if {[string index $keyword 0] ne "x"} {
            continue
        }
        set words [words $number $line]
        set index [lsearch -exact $lower [string tolower [lindex $words end]]]
        if {$index < 0} {
            continue
        }
        if {$inside ne ""} {
            error "line $number places [lindex $blocks $index] inside $inside, whose nodes this check cannot name"
        }
        lappend found [list [lindex $words 0] [lindex $blocks $index]]
    }
    return $found
}

# every node that a "foreach node" line of the .control section names, in
# lower case
proc watch::watched {text} {
    set names {}
    foreach entry [lindex [deck_parts $text] 1] {
        if {[regexp -nocase {^foreach\s+node\s+(.*)$} [lindex $entry 1] -> list]} {
            foreach name [regexp -all -inline {\S+} $list] {
                lappend names [string tolower $name]
            }
        }
    }
    return $names
}

# listed nodes of every block instance in a deck that the deck does not watch
proc watch::unwatched {deck netlists} {
    set listed [dict create]
    foreach netlist $netlists {
        dict set listed [block_name $netlist] [listed $netlist]
    }
    set text [read_text $deck]
    set watched [watched $text]
    set missing {}
    foreach pair [instances $text [dict keys $listed]] {
        lassign $pair instance block
        foreach node [dict get $listed $block] {
            if {[string tolower $instance.$node] ni $watched} {
                lappend missing $instance.$node
            }
        }
    }
    return $missing
}

proc watch::main {arguments} {
    if {[lindex $arguments 0] eq "-deck"} {
        if {[llength $arguments] < 3} {
            error "usage: watch_nodes.tcl -deck DECK NETLIST ..."
        }
        set missing [unwatched [lindex $arguments 1] [lrange $arguments 2 end]]
        foreach node $missing {
            puts "unwatched: $node"
        }
        return [expr {[llength $missing] > 0}]
    }
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: watch_nodes.tcl NETLIST \[INSTANCE\]"
    }
    lassign $arguments netlist instance
    foreach node [listed $netlist] {
        puts [expr {$instance eq "" ? $node : "$instance.$node"}]
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {watch::main $argv} status]} {
        puts stderr "watch_nodes: $status"
        exit 1
    }
    exit $status
}
