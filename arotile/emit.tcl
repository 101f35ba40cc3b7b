# Cell start and output: build/mag/CELL.mag, build/spice/CELL.spice and
# build/xschem/CELL.sym

namespace eval arotile {
    variable output build
    variable cells
    array set cells {}
}

proc arotile::set_output {folder} {
    variable output
    set output $folder
}

proc arotile::begin_cell {cell} {
    arotile::forget_cell $cell
    cellname create $cell
    load $cell -silent
    arotile::draw::check_scale
    arotile::draw::reset
}

# drop an earlier cell of the same name, so that nothing of it survives
proc arotile::forget_cell {cell} {
    variable cells
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        if {[lsearch -exact [cellname list allcells] arotile_scratch] < 0} {
            cellname create arotile_scratch
        }
        load arotile_scratch -silent
        cellname delete $cell
    }
    unset -nocomplain cells($cell)
}

# width in um as the netlist writes it
proc arotile::size {nm} {
    set text [format %.3f [expr {$nm / 1000.0}]]
    set text [string trimright [string trimright $text 0] .]
    return $text
}

# record: ports in netlist order, device lines, pins, inner net labels, and
# the body's port and kind
proc arotile::finish_cell {cell generator options ports lines body_port body_kind} {
    variable output
    variable cells
    set given {}
    dict for {option value} $options {
        if {$value ne ""} {
            lappend given $option $value
        }
    }
    set options $given
    property arotile_generator $generator
    property arotile_parameters $options

    set folder [file join $output mag]
    file mkdir $folder [file join $output spice]
    cellname filepath $cell $folder
    save

    set channel [open [file join $output spice $cell.spice] w]
    puts $channel "* $cell: written by $generator $options"
    puts $channel ".subckt $cell [join $ports { }]"
    foreach line $lines {
        puts $channel $line
    }
    puts $channel ".ends"
    close $channel
    arotile::symbol::write $cell [file join $output spice $cell.spice] [file join $output xschem]

    set cells($cell) [dict create generator $generator ports $ports lines $lines \
        pins $arotile::draw::pins labels $arotile::draw::labels extent $arotile::draw::extent \
        body_port $body_port body_kind $body_kind]
}

proc arotile::cell_record {cell} {
    variable cells
    if {![info exists cells($cell)]} {
        return {}
    }
    return $cells($cell)
}
