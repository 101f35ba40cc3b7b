set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root scripts watch_nodes.tcl]

set cases [file join $root tests cases watch_nodes]
set script [file join $root scripts watch_nodes.tcl]

proc listed {name} {
    global cases
    return [watch::listed [file join $cases $name.spice]]
}

proc unwatched {name {blocks {joint gate}}} {
    global cases
    return [watch::unwatched [file join $cases $name.spice] [lmap block $blocks {file join $cases $block.spice}]]
}

# nodes held only by res_xhigh_po
harness::case "a joint between two res_xhigh_po segments is listed" {
    harness::equal {J1} [listed joint]
}
harness::case "a node with a gate, a capacitor or a substrate pin besides res_xhigh_po is listed" {
    harness::equal {G H} [listed gate]
}
harness::case "a MOSFET drain, a res_high_po or a diode is a DC path" {
    harness::equal {} [listed drain]
    harness::equal {} [listed high_po]
    harness::equal {} [listed diode]
}
harness::case "a port or ground is a DC path" {
    harness::equal {} [listed port]
}
harness::case "nested cells are named by their instance path, in any case" {
    set expected {MID xline.J1 xline.xfirst.J1 xline.xsecond.J1 xload.J1 xload.xfirst.J1 xload.xsecond.J1
        xtail.J1 xtail.xfirst.J1 xtail.xsecond.J1}
    harness::equal [join $expected] [listed nested]
}

# netlists that cannot be read
harness::case "a missing netlist fails" {
    harness::refused {no netlist \S*absent.spice} {listed absent}
}
harness::case "an empty netlist fails" {
    harness::refused {holds no subcircuit} {listed empty}
}
harness::case "a subcircuit that the netlist does not hold fails" {
    harness::refused {line 3 places absent_cell, which is neither} {listed missing_subckt}
}
harness::case "a kit device without a terminal rule fails" {
    harness::refused {places sky130_fd_pr__pnp_05v5_W0p68L0p68, which is neither} {listed unknown_device}
}
harness::case "garbled lines fail and are named" {
    harness::refused {line 3 gives 2 nodes where 3 are needed} {listed garbled_nodes}
    harness::refused {line 3 cannot be read: q1 A B 0} {listed garbled_element}
    harness::refused {line 3 gives sky130_cell 2 nodes for 3 ports} {listed garbled_ports}
    harness::refused {garbled_ends has no .ends} {listed garbled_ends}
    harness::refused {line 2 stands outside any subcircuit} {listed garbled_outside}
    harness::refused {garbled_self places itself} {listed garbled_self}
}

# watch lists of decks
harness::case "a deck that watches every listed node of every block instance passes" {
    harness::equal {} [unwatched deck_watched]
}
harness::case "a deck whose watch list misses one listed node names it" {
    harness::equal {xtwo.H} [unwatched deck_missing]
}
harness::case "only foreach node lines make the watch list" {
    harness::equal {xone.J1} [unwatched deck_unlisted]
}
harness::case "a block inside a deck's own subcircuit or a deck without .control fails" {
    harness::refused {places joint inside wrapper} {unwatched deck_inside}
    harness::refused {no .control section} {unwatched deck_no_control}
}

# the command line
harness::case "the command prints the listed nodes under an instance name" {
    harness::equal {0 {xdut.G
xdut.H}} [harness::run_script $script [file join $cases gate.spice] xdut]
}
harness::case "the command exits 1 on a garbled netlist and on a missing file" {
    lassign [harness::run_script $script [file join $cases garbled_nodes.spice]] status output
    harness::equal 1 $status
    harness::equal 1 [regexp {line 3 gives 2 nodes} $output]
    lassign [harness::run_script $script [file join $cases absent.spice]] status output
    harness::equal 1 $status
    harness::equal 1 [regexp {no netlist} $output]
}
harness::case "the deck check exits 1 and names each unwatched node" {
    lassign [harness::run_script $script -deck [file join $cases deck_missing.spice] \
        [file join $cases joint.spice] [file join $cases gate.spice]] status output
    harness::equal 1 $status
    harness::equal {{unwatched: xtwo.H}} [lsearch -all -inline [split $output \n] unwatched*]
    harness::equal {0 {}} [harness::run_script $script -deck [file join $cases deck_watched.spice] \
        [file join $cases joint.spice] [file join $cases gate.spice]]
}

exit [harness::finish]
