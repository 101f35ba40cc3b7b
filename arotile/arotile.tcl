namespace eval arotile {
    variable root [file dirname [file normalize [info script]]]
}

foreach part {rules params draw emit symbol guard_ring mos switch_array matched mirror cc_pair mimcap resistor place} {
    source [file join $arotile::root $part.tcl]
}

package provide arotile 0.1
