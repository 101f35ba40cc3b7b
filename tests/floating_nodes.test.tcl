set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root scripts floating_nodes.tcl]

set cases [file join $root tests cases floating_nodes]
set script [file join $root scripts floating_nodes.tcl]

proc listed {name} {
    global cases
    return [floating::listed [file join $cases $name.spice]]
}

proc command {args} {
    global cases script
    return [harness::run_script $script {*}[lmap name $args {file join $cases $name.spice}]]
}

# nodes that reach a pin
harness::case "resistors, channels, ports in any case and a resistor under 1 GOhm reach a pin" {
    harness::equal {} [listed held]
}

# nodes that do not
harness::case "a deep n-well held by capacitors and the extractor's 1e15 Ohm stand-in is named" {
    harness::equal {well_374_95_1_12_dw} [listed deep_nwell]
}
harness::case "a resistor of exactly 1 GOhm is a stand-in" {
    harness::equal {NW} [listed stand_in]
}
harness::case "nodes that join each other but no pin are each named" {
    harness::equal {J1 J2 J3 J4} [listed island]
}
harness::case "a gate, a body, a substrate end, a plate or a junction alone reaches no pin" {
    harness::equal {ANODE CATHODE G NW PLATE SUB} [listed no_current]
}

# values
harness::case "values are read with their scale letters" {
    harness::near 1e9 [floating::value 1g] 1
    harness::near 9.999e8 [floating::value 999.9meg] 1
    harness::near 1e15 [floating::value 1e15] 1
    harness::near 2.5e-3 [floating::value 2.5m] 1e-12
    harness::near 4.7e3 [floating::value 4.7K] 1e-9
    harness::near 2798.64 [floating::value 2.79864k] 1e-9
    harness::near 1e6 [floating::value 1MEG] 1e-6
    harness::near 3.5e-6 [floating::value 3.5u] 1e-15
    harness::near 0.001 [floating::value 1e-3] 1e-15
    harness::near 2.54e-5 [floating::value 1mil] 1e-15
}
harness::case "a value with a stray letter or word fails" {
    harness::refused {'1x5' is not a number} {floating::value 1x5}
    harness::refused {'kohm' is not a number} {floating::value kohm}
    harness::refused {not a number} {floating::value 2.7kk}
    harness::refused {line 3 cannot be read: '1x5' is not a number} {listed garbled_value}
    harness::refused {line 3 cannot be read: R1 VDD GND 10 kohm} {listed extra_word}
    harness::refused {line 3 gives a resistor no value} {listed no_value}
}

# netlists that cannot be read
harness::case "a missing, empty or elementless netlist fails" {
    harness::refused {no netlist \S*absent.spice} {listed absent}
    harness::refused {holds no subcircuit} {listed empty}
    harness::refused {empty_cell holds no element} {listed empty_cell}
}
harness::case "an element or a kit device without a rule fails" {
    harness::refused {line 3 cannot be read: Q1} {listed garbled_element}
    harness::refused {places sky130_fd_pr__pnp_05v5_W0p68L0p68, which is not a known kit device} \
        {listed unknown_device}
}
harness::case "a device or element with too few words or a placed subcircuit fails" {
    harness::refused {line 3 gives 3 nodes where 4 are needed} {listed garbled_nodes}
    harness::refused {line 4 gives no value or model after 2 nodes: C1 VDD 1f} {listed garbled_capacitor}
    harness::refused {line 3 places inner, and only a flat netlist} {listed hierarchical}
}

# the command line
harness::case "the command exits 0 and says so when every node reaches a pin" {
    harness::equal {0 {held: every node reaches a pin}} [command held]
}
harness::case "the command exits 1 and names the cell's floating node, in either order of netlists" {
    lassign [command held deep_nwell] status output
    harness::equal 1 $status
    harness::equal {{floating: deep_nwell well_374_95_1_12_dw}} [lsearch -all -inline [split $output \n] floating*]
    lassign [command deep_nwell held] status output
    harness::equal 1 $status
    harness::equal {{floating: deep_nwell well_374_95_1_12_dw}} [lsearch -all -inline [split $output \n] floating*]
}
harness::case "the command exits 2 on a garbled or missing netlist, after a clean one too" {
    lassign [command held garbled_nodes] status output
    harness::equal 2 $status
    harness::equal 1 [regexp {line 3 gives 3 nodes} $output]
    lassign [command absent] status output
    harness::equal 2 $status
    harness::equal 1 [regexp {no netlist} $output]
    lassign [harness::run_script $script] status output
    harness::equal 2 $status
    harness::equal 1 [regexp {usage} $output]
}

exit [harness::finish]
