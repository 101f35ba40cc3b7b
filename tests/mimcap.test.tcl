set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
source [file join $root tests harness.tcl]
source [file join $root tests layout_cases.tcl]
start_output mimcap

proc netlist {cell} {
    global output
    return [read_text [file join $output spice $cell.spice]]
}

# side lengths
foreach option {-w -l} {
    harness::case "refuses $option just under 1 um" {
        refused bad_side "$option 0.995 is out of range \\(allowed 1 to 30 um\\)" {arotile::mimcap bad_side $option 0.995}
    }
    harness::case "accepts $option 1 um" {
        arotile::mimcap_check good_side [list $option 1]
    }
    harness::case "refuses $option just over 30 um" {
        refused bad_side "$option 30.005 is out of range \\(allowed 1 to 30 um\\)" {arotile::mimcap bad_side $option 30.005}
    }
    harness::case "accepts $option 30 um" {
        arotile::mimcap_check good_side [list $option 30]
    }
    harness::case "refuses $option off the 5 nm grid" {
        refused bad_side "$option 2.003 is not on the 0.005 um grid" {arotile::mimcap bad_side $option 2.003}
    }
    harness::case "refuses $option 2.0001" {
        refused bad_side "$option 2.0001 is not on the 0.005 um grid" {arotile::mimcap bad_side $option 2.0001}
    }
}
harness::case "refuses -w 0 and a negative -l" {
    refused bad_side {-w 0 is out of range} {arotile::mimcap bad_side -w 0}
    refused bad_side {-l -2 is out of range} {arotile::mimcap bad_side -l -2}
}

# ratio of the sides (capm.6)
foreach {long short} {-l -w -w -l} {
    harness::case "refuses $long just over 20 times $short" {
        refused bad_ratio "in the ratio 20.005 to 1 \\(allowed at most 20 to 1\\)" {arotile::mimcap bad_ratio $short 1 $long 20.005}
    }
    harness::case "accepts $long 20 times $short" {
        arotile::mimcap_check good_ratio [list $short 1 $long 20]
        arotile::mimcap_check good_ratio [list $short 1.5 $long 30]
    }
    harness::case "refuses $long 30 over $short just under 1.5" {
        refused bad_ratio {in the ratio 20.067 to 1} {arotile::mimcap bad_ratio $short 1.495 $long 30}
    }
}

# garbled input
foreach option {-w -l} {
    foreach value {abc inf nan 0x10 {} 1e {2 3}} {
        harness::case "refuses $option '$value'" {
            refused bad_number "$option '.*' is not a number \\(allowed 1 to 30 um\\)" {arotile::mimcap bad_number $option $value}
        }
    }
}
harness::case "refuses an option with no value" {
    refused bad_args {option -l has no value} {arotile::mimcap bad_args -w 2 -l}
}
harness::case "refuses a lone option" {
    refused bad_args {option -w has no value} {arotile::mimcap bad_args -w}
}
harness::case "refuses a stray word" {
    refused bad_args {expected an option, got 'wide'} {arotile::mimcap bad_args wide 2}
}
harness::case "refuses an unknown option" {
    refused bad_args {unknown option -width \(options: -w, -l\)} {arotile::mimcap bad_args -width 2}
    refused bad_args {unknown option -nf} {arotile::mimcap bad_args -w 2 -nf 2}
}
harness::case "refuses an option given twice" {
    refused bad_args {option -w is given twice} {arotile::mimcap bad_args -w 2 -w 3}
}
foreach name {1abc a-b {} {two words} a2345678901234567890123456789012345678901234567890123456789012345} {
    harness::case "refuses cell name '$name'" {
        refused $name {is not a letter followed by} {arotile::mimcap $name -w 2 -l 2}
    }
}

# what a cell holds
harness::case "netlist has the top plate first with w and l as drawn" {
    arotile::mimcap t_thin -w 1 -l 20
    set text [netlist t_thin]
    if {![string match "*\n.subckt t_thin TOP BOT\nXC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1 l=20\n.ends\n" $text]} {
        error "unexpected netlist: $text"
    }
    arotile::mimcap t_wide -w 20 -l 1
    if {![string match "*\nXC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=20 l=1\n*" [netlist t_wide]]} {
        error "unexpected netlist: [netlist t_wide]"
    }
}
harness::case "TOP is labelled on metal 4 and BOT on metal 3" {
    set found {}
    foreach {all layer name} [regexp -all -inline {rlabel (metal\d) [-\d ]+ ([A-Z]+)\nport} \
                                  [read_text [file join $output mag t_thin.mag]]] {
        lappend found $layer $name
    }
    harness::equal {metal4 TOP metal3 BOT} $found
}
harness::case "the record keeps the keep-out and no body" {
    set record [arotile::cell_record t_thin]
    harness::equal {TOP BOT} [dict get $record ports]
    harness::equal {} [dict get $record body_port]
    harness::equal {} [dict get $record body_kind]
    set edge [expr {[arotile::rule mim_m3] + [arotile::rule mim_bottom_space]}]
    harness::equal [list -$edge -$edge [expr {1000 + $edge}] [expr {20000 + $edge}]] [dict get $record extent]
}
harness::case "the record and files carry the generator and parameters" {
    harness::equal arotile::mimcap [dict get [arotile::cell_record t_thin] generator]
    if {![string match "*string arotile_parameters -w 1 -l 20\n*" [read_text [file join $output mag t_thin.mag]]]} {
        error "no parameter property"
    }
}
foreach {type} {p n} {
    harness::case "$type ring around a capacitor brings itself out as GR" {
        arotile::guard_ring t_ring_$type -type $type -around t_thin
        if {![string match "*\n.subckt t_ring_$type TOP BOT GR\nXC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=1 l=20\n.ends\n" [netlist t_ring_$type]]} {
            error "unexpected netlist: [netlist t_ring_$type]"
        }
    }
}

# capacitance by hand and by ngspice at tt
proc cap_parameter {name} {
    global env
    set path [file join $env(PDK_ROOT) sky130A libs.tech combined continuous parameters_cap_nom.spice]
    set pattern [string map [list NAME $name] {\.param NAME = .([0-9.]+(e-?[0-9]+)?)\+corner_factor}]
    if {![regexp $pattern [read_text $path] all value]} {
        error "no value of $name in $path"
    }
    return $value
}

proc simulated_cap {cell} {
    global env output
    set deck [file join $output $cell.sp]
    set channel [open $deck w]
    puts $channel "* capacitance of $cell at tt"
    puts $channel ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt"
    puts $channel ".include [file join $output spice $cell.spice]"
    puts $channel "xdut top 0 $cell"
    puts $channel "vdrive top 0 dc 0 ac 1"
    puts $channel ".control"
    puts $channel "set num_threads=1"
    puts $channel "ac lin 1 1meg 1meg"
    puts $channel "let cap = -imag(i(vdrive)) / (2 * pi * 1e6)"
    puts $channel "print cap"
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp {\ncap = ([-+0-9.eE]+)} $log all value] || ![string is double -strict $value]} {
        error "no capacitance in the ngspice output: $log"
    }
    return $value
}

harness::case "0.2 pF capacitor matches area and fringe by hand" {
    arotile::mimcap t_c200 -w 9.85 -l 9.85
    set simulated [simulated_cap t_c200]

    # The model widens each side by dw, which adds ca * dw / 2 for every um
    # of perimeter; the dw squared corner term is left out of the hand sum.
    set per_area [cap_parameter sw_cap_mim_ca]
    set fringe [expr {$per_area * [cap_parameter sw_cap_mim_dw] * 1e6 / 2}]
    set hand [expr {$per_area * 9.85 * 9.85 + $fringe * 4 * 9.85}]
    harness::near $hand $simulated [expr {0.01 * $hand}]
    harness::near 0.2e-12 $simulated 0.004e-12
}

exit [harness::finish]
