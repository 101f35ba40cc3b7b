# xschem symbol of a cell, read from the netlist that the cell wrote

namespace eval arotile::symbol {
    variable pitch 20
    variable width 160
}

# ports of the one .subckt in a netlist, in order; anything else is refused
proc arotile::symbol::ports {cell netlist} {
    if {![file isfile $netlist]} {
        error "no netlist $netlist for symbol $cell"
    }
    set channel [open $netlist r]
    set text [read $channel]
    close $channel

    set text [string map {"\n+" " "} $text]
    set heads [regexp -all -inline -line -nocase {^\s*\.subckt\s.*$} $text]
    if {[llength $heads] != 1} {
        error "$netlist holds [llength $heads] .subckt lines, not one"
    }
    if {[llength [regexp -all -inline -line -nocase {^\s*\.ends\M} $text]] != 1} {
        error "$netlist has no single .ends"
    }
    set words [regexp -all -inline {\S+} [lindex $heads 0]]
    if {[lindex $words 1] ne $cell} {
        error "$netlist defines '[lindex $words 1]', not $cell"
    }
    set ports [lrange $words 2 end]
    if {[llength $ports] == 0} {
        error "$netlist gives $cell no ports"
    }
    foreach port $ports {
        if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $port]} {
            error "$netlist has a port '$port' that xschem cannot name"
        }
        if {[llength [lsearch -all -exact $ports $port]] > 1} {
            error "$netlist names port $port twice"
        }
    }
    return $ports
}

# the symbol netlists as one instance line of the cell's own subcircuit,
# never as a subcircuit of its own, because the cell has no schematic
proc arotile::symbol::write {cell netlist folder} {
    variable pitch
    variable width
    set ports [ports $cell $netlist]

    # pins down the left side from the origin, then down the right, on a
    # 20 unit pitch, so that a bench can label them by position
    set left [expr {([llength $ports] + 1) / 2}]
    set half [expr {$width / 2}]
    set top -$pitch
    set bottom [expr {$left * $pitch}]

    set text "v {xschem version=3.4.5 file_version=1.2}\nG {}\n"
    append text "K {type=primitive\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append text "V {}\nS {}\nE {}\n"
    set inner [expr {$half - 20}]
    append text "P 4 5 -$inner $top $inner $top $inner $bottom -$inner $bottom -$inner $top {}\n"
    set index 0
    foreach port $ports {
        if {$index < $left} {
            set x -$half
            set y [expr {$pitch * $index}]
            set label "T {$port} [expr {-$inner + 4}] [expr {$y - 6}] 0 0 0.2 0.2 {}"
            set end -$inner
        } else {
            set x $half
            set y [expr {$pitch * ($index - $left)}]
            set label "T {$port} [expr {$inner - 4}] [expr {$y - 6}] 0 1 0.2 0.2 {}"
            set end $inner
        }
        append text "L 4 $x $y $end $y {}\n"
        append text "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] {name=$port dir=inout}\n"
        append text "$label\n"
        incr index
    }
    append text "T {@symname} -$inner [expr {$top - 16}] 0 0 0.2 0.2 {}\n"
    append text "T {@name} -$inner [expr {$bottom + 4}] 0 0 0.2 0.2 {}\n"

    file mkdir $folder
    set path [file join $folder $cell.sym]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
