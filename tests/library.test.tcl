set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
source [file join $root tests harness.tcl]
source [file join $root tests layout_cases.tcl]
start_output library

# gate length
foreach {type low high} {nfet_g5v0d10v5 0.5 20 pfet_g5v0d10v5 0.5 20 nfet_03v3_nvt 0.5 0.908} {
    harness::case "$type refuses -l just under $low" {
        refused bad_l {-l 0.495 .*allowed 0.5 to} {arotile::mos bad_l -type $type -l 0.495}
    }
    harness::case "$type accepts -l $low" {
        arotile::mos_check good_l [list -type $type -l $low]
    }
    set above [format %.3f [expr {(floor($high * 200.0) + 1) / 200.0}]]
    set top [expr {$type eq "nfet_03v3_nvt" ? 0.905 : $high}]
    harness::case "$type refuses -l just over the model range" {
        refused bad_l "-l $above is out of range.*to $high um" {arotile::mos bad_l -type $type -l $above}
    }
    harness::case "$type accepts -l $top" {
        arotile::mos_check good_l [list -type $type -l $top]
    }
}
harness::case "native device above 0.908 um names the type" {
    refused bad_l {nfet_03v3_nvt} {arotile::mos bad_l -type nfet_03v3_nvt -l 0.91}
}

# finger width and count
harness::case "refuses -w just under 0.42" {
    refused bad_w {-w 0.415 is out of range for nfet_g5v0d10v5 \(allowed 0.42 to 100 um\)} {arotile::mos bad_w -w 0.415}
}
harness::case "accepts -w 0.42" {
    arotile::mos_check good_w {-w 0.42}
}
harness::case "refuses -w just over 100" {
    refused bad_w {-w 100.005 is out of range} {arotile::mos bad_w -w 100.005}
}
harness::case "accepts -w 100" {
    arotile::mos_check good_w {-w 100 -guard 1}
}
harness::case "refuses -w off the 5 nm grid" {
    refused bad_w {-w 0.4213 is not on the 0.005 um grid} {arotile::mos bad_w -w 0.4213}
}
harness::case "refuses -nf 0" {
    refused bad_nf {-nf 0 is out of range \(allowed 1 to 400\)} {arotile::mos bad_nf -nf 0}
}
harness::case "accepts -nf 1 and 400" {
    arotile::mos_check good_nf {-nf 1}
    arotile::mos_check good_nf {-nf 400}
}
harness::case "refuses -nf 401" {
    refused bad_nf {-nf 401 is out of range} {arotile::mos bad_nf -nf 401}
}
harness::case "refuses a fractional -nf" {
    refused bad_nf {-nf '2.5' is not a decimal integer} {arotile::mos bad_nf -nf 2.5}
}
foreach value {0x10 010 { 10} +10} {
    harness::case "refuses -nf '$value', which Tcl would read as an integer" {
        refused bad_nf {is not a decimal integer} {arotile::mos bad_nf -nf $value}
    }
}
harness::case "refuses an unknown -type" {
    refused bad_type {-type 'nfet_01v8' is not one of nfet_g5v0d10v5} {arotile::mos bad_type -type nfet_01v8}
}
harness::case "refuses -guard 2" {
    refused bad_guard {-guard '2' is not 0 or 1} {arotile::mos bad_guard -guard 2}
}

# latch-up distance to the body tap
harness::case "tap row refuses diffusion just past 14.5 um" {
    refused bad_tap {puts diffusion 14.505 um from the tap row \(allowed at most 14.5 um\)} {arotile::mos bad_tap -w 13.425}
}
harness::case "tap row accepts diffusion at 14.5 um" {
    arotile::mos_check good_tap {-w 13.42}
}
harness::case "guard ring refuses the middle of a wide array past 14.5 um" {
    refused bad_tap {from the guard ring} {arotile::mos bad_tap -w 28 -nf 60 -guard 1}
}
harness::case "guard ring refuses a tall device just past 14.5 um" {
    refused bad_tap {puts diffusion 14.505 um from the guard ring} {arotile::mos bad_tap -w 26.85 -nf 60 -guard 1}
}
harness::case "guard ring accepts a tall device at 14.5 um" {
    arotile::mos_check good_tap {-w 26.84 -nf 60 -guard 1}
}
harness::case "tap distance of a ring is the nearer side in either orientation" {
    set tall [arotile::mos_tap_distance 26840 500 60 1]
    set wide [arotile::mos_tap_distance 2000 500 400 1]
    harness::equal 14500 $tall
    if {$wide >= $tall} {
        error "a short, wide device is $wide nm from its ring, not nearer than $tall nm"
    }
}

# garbled input
foreach value {abc inf nan 0x10 {} 1e {0.5 0.6}} {
    harness::case "refuses -w '$value'" {
        refused bad_number {-w '.*' is not a number} {arotile::mos bad_number -w $value}
    }
}
harness::case "refuses an option with no value" {
    refused bad_args {option -l has no value} {arotile::mos bad_args -w 1 -l}
}
harness::case "refuses a stray word" {
    refused bad_args {expected an option, got 'wide'} {arotile::mos bad_args wide 1}
}
harness::case "refuses an unknown option" {
    refused bad_args {unknown option -width} {arotile::mos bad_args -width 1}
}
harness::case "refuses an option given twice" {
    refused bad_args {option -w is given twice} {arotile::mos bad_args -w 1 -w 2}
}
foreach name {1abc a-b {} {two words}} {
    harness::case "refuses cell name '$name'" {
        refused $name {is not a letter followed by} {arotile::mos $name}
    }
}

# guard ring
harness::case "ring refuses an unknown -type" {
    refused bad_ring {-type 'x' is not one of p, n} {arotile::guard_ring bad_ring -type x -box {0 0 1 1}}
}
harness::case "ring refuses a box of three numbers" {
    refused bad_ring {is not four coordinates} {arotile::guard_ring bad_ring -box {0 0 1}}
}
harness::case "ring refuses an empty box" {
    refused bad_ring {is empty} {arotile::guard_ring bad_ring -box {1 0 1 1}}
}
harness::case "ring refuses a box just under 0.5 um" {
    refused bad_ring {has a width of 0.495 um \(allowed at least 0.5 um\)} {arotile::guard_ring bad_ring -box {0 0 0.495 1}}
}
harness::case "ring accepts a box of 0.5 um" {
    arotile::guard_ring_check good_ring {-box {0 0 0.5 0.5}}
}
harness::case "ring refuses a box off the grid" {
    refused bad_ring {which is not a number on the 0.005 um grid} {arotile::guard_ring bad_ring -box {0 0 1.0001 1}}
}
harness::case "ring refuses both -box and -around" {
    refused bad_ring {exactly one of -box and -around} {arotile::guard_ring bad_ring -box {0 0 1 1} -around x}
}
harness::case "ring refuses neither -box nor -around" {
    refused bad_ring {exactly one of -box and -around} {arotile::guard_ring bad_ring}
}
harness::case "ring refuses a cell not drawn in this session" {
    refused bad_ring {-around nothing_here is not a cell that arotile has drawn} {arotile::guard_ring bad_ring -around nothing_here}
}

# what a cell holds
harness::case "mos writes a layout and a netlist" {
    arotile::mos t_n2 -type nfet_g5v0d10v5 -w 2 -l 0.5 -nf 2
    if {![written t_n2]} {
        error "no files for t_n2"
    }
    harness::equal {{XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5} {XM2 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5}} [device_lines t_n2]
}
harness::case "layout keeps Magic's scale line" {
    set text [read_text [file join $output mag t_n2.mag]]
    if {![regexp {\nmagscale 1 2\n} $text]} {
        error "t_n2.mag has no magscale line"
    }
}
harness::case "every port is labelled on metal in the top cell" {
    set text [read_text [file join $output mag t_n2.mag]]
    set found {}
    foreach {all layer name} [regexp -all -inline {rlabel (metal\d) [-\d ]+ ([A-Z]+)\nport} $text] {
        lappend found $name
    }
    harness::equal {D G S B} $found
}
harness::case "the cell records its generator and parameters" {
    set text [read_text [file join $output mag t_n2.mag]]
    if {![string match "*string arotile_generator arotile::mos*" $text]} {
        error "no generator property"
    }
    if {![string match "*string arotile_parameters -type nfet_g5v0d10v5 -w 2 -l 0.5 -nf 2 -guard 0*" $text]} {
        error "no parameter property"
    }
}
harness::case "drawing a cell again replaces it" {
    arotile::mos t_again -w 1 -nf 4
    arotile::mos t_again -w 1 -nf 1
    set text [read_text [file join $output mag t_again.mag]]
    set rects [regexp -all {rect [-\d ]+\n} [lindex [regexp -inline {<< mvnmos >>\n((rect [-\d ]+\n)+)} $text] 1]]
    harness::equal 1 $rects
}
harness::case "one line per finger" {
    arotile::mos t_wide -type pfet_g5v0d10v5 -w 2 -l 0.5 -nf 3
    harness::equal [list \
        {XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5} \
        {XM2 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5} \
        {XM3 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5}] [device_lines t_wide]
}
harness::case "no line is wider than the model bins of its device" {
    foreach {type width} {nfet_g5v0d10v5 100 pfet_g5v0d10v5 100 nfet_03v3_nvt 100} {
        arotile::mos t_line -type $type -w $width -nf 12 -guard 1
        foreach line [device_lines t_line] {
            if {![regexp {w=([0-9.]+)} $line all size] || $size > [arotile::device $type wline] / 1000.0} {
                error "line '$line' is wider than [arotile::device $type wline] nm"
            }
        }
        harness::equal 12 [llength [device_lines t_line]]
    }
}
harness::case "p ring round an NMOS joins its body" {
    arotile::mos t_inner_n -w 1
    arotile::guard_ring t_ring_pn -type p -around t_inner_n
    harness::equal {D G S B} [lindex [regexp -inline {\.subckt t_ring_pn ([A-Z ]+)\n} [read_text [file join $output spice t_ring_pn.spice]]] 1]
}
harness::case "n ring round an NMOS is a port of its own" {
    arotile::guard_ring t_ring_nn -type n -around t_inner_n
    set text [read_text [file join $output spice t_ring_nn.spice]]
    if {![string match "*.subckt t_ring_nn D G S B GR\n*" $text]} {
        error "ports are not D G S B GR"
    }
}
harness::case "ring refuses to enclose itself" {
    refused t_self {names the ring's own cell} {arotile::guard_ring t_self -around t_self}
}
harness::case "a ring round a box has one port" {
    arotile::guard_ring t_ring_box -type n -box {0 0 2 2}
    set text [read_text [file join $output spice t_ring_box.spice]]
    if {![string match "*.subckt t_ring_box B\n.ends*" $text]} {
        error "unexpected netlist: $text"
    }
}

# isolated p-well
harness::case "mos refuses -isolated without its tap ring" {
    refused bad_iso {-isolated 1 needs -guard 1} {arotile::mos bad_iso -isolated 1}
}
harness::case "mos refuses an isolated PMOS" {
    refused bad_iso {-isolated 1 is for NMOS types only, not pfet_g5v0d10v5} {arotile::mos bad_iso -type pfet_g5v0d10v5 -guard 1 -isolated 1}
}
harness::case "mos refuses -isolated 2" {
    refused bad_iso {-isolated '2' is not 0 or 1} {arotile::mos bad_iso -guard 1 -isolated 2}
}
harness::case "isolated mos has the well's ports and layers" {
    arotile::mos t_iso -type nfet_03v3_nvt -w 2 -l 0.9 -nf 2 -guard 1 -isolated 1
    set text [read_text [file join $output spice t_iso.spice]]
    if {![string match "*.subckt t_iso D G S B NW GR
*" $text]} {
        error "ports are not D G S B NW GR"
    }
    set layout [read_text [file join $output mag t_iso.mag]]
    foreach layer {dnwell nwell mvnsubdiff mvpsubdiff} {
        if {![string match "*<< $layer >>*" $layout]} {
            error "no $layer in the layout"
        }
    }
}
harness::case "a plain NMOS has no deep n-well" {
    arotile::mos t_plain -w 2 -nf 2 -guard 1
    if {[string match "*<< dnwell >>*" [read_text [file join $output mag t_plain.mag]]]} {
        error "dnwell drawn"
    }
}

# switch array ranges
harness::case "switch array refuses a column line just over 1000 um" {
    refused bad_sw {puts 1000.2 um on one column's netlist line \(allowed at most 1000 um for nfet_g5v0d10v5} {arotile::switch_array bad_sw -w 25.005 -nf 40}
}
harness::case "switch array accepts a column line of 1000 um" {
    arotile::switch_array_check good_sw {-w 25 -nf 40}
    arotile::switch_array_check good_sw {-w 100 -nf 10}
}
harness::case "native switch array refuses a column line just over 100 um" {
    refused bad_sw {puts 100.01 um on one column's netlist line \(allowed at most 100 um for nfet_03v3_nvt} {arotile::switch_array bad_sw -type nfet_03v3_nvt -w 50.005 -nf 2}
}
harness::case "native switch array accepts a column line of 100 um" {
    arotile::switch_array_check good_sw {-type nfet_03v3_nvt -w 100 -nf 1}
}
harness::case "switch array refuses diffusion just past 14.5 um from its taps" {
    refused bad_sw {puts diffusion 14.502 um from the body taps \(allowed at most 14.5 um\)} {arotile::switch_array bad_sw -w 26.345 -nf 36}
}
harness::case "switch array accepts diffusion at 14.5 um from its taps" {
    arotile::switch_array_check good_sw {-w 26.34 -nf 36}
}
harness::case "switch array refuses -columns 0 and 17" {
    refused bad_sw {-columns 0 is out of range \(allowed 1 to 16\)} {arotile::switch_array bad_sw -columns 0}
    refused bad_sw {-columns 17 is out of range \(allowed 1 to 16\)} {arotile::switch_array bad_sw -columns 17}
}
harness::case "switch array accepts -columns 1 and 16" {
    arotile::switch_array_check good_sw {-columns 1}
    arotile::switch_array_check good_sw {-columns 16}
}
harness::case "switch array refuses -columns 'two'" {
    refused bad_sw {-columns 'two' is not a decimal integer} {arotile::switch_array bad_sw -columns two}
}
harness::case "switch array refuses an isolated PMOS" {
    refused bad_sw {for NMOS types only} {arotile::switch_array bad_sw -type pfet_g5v0d10v5 -isolated 1}
}
harness::case "switch array refuses a native gate over 0.908 um" {
    refused bad_sw {-l 0.91 is out of range for nfet_03v3_nvt} {arotile::switch_array bad_sw -type nfet_03v3_nvt -l 0.91}
}

# what a switch array holds
harness::case "switch array netlists one line per column" {
    arotile::switch_array t_sw -type nfet_g5v0d10v5 -w 2 -l 0.5 -nf 4 -columns 3
    harness::equal [list \
        {XC1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5} \
        {XC2 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5} \
        {XC3 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5}] [device_lines t_sw]
}
harness::case "switch array records its generator and parameters" {
    set text [read_text [file join $output mag t_sw.mag]]
    if {![string match "*string arotile_generator arotile::switch_array\n*" $text]} {
        error "no generator property"
    }
    if {![string match "*string arotile_parameters -type nfet_g5v0d10v5 -w 2 -l 0.5 -nf 4 -columns 3 -isolated 0\n*" $text]} {
        error "no parameter property"
    }
}
foreach {type isolated ports} {
    nfet_g5v0d10v5 0 {D G S B}
    pfet_g5v0d10v5 0 {D G S B GR}
    nfet_03v3_nvt  1 {D G S B NW GR}
    nfet_g5v0d10v5 1 {D G S B NW GR}
} {
    harness::case "switch array of $type, isolated $isolated, has ports $ports in netlist and layout" {
        arotile::switch_array t_ports -type $type -w 2 -nf 2 -columns 2 -isolated $isolated
        harness::equal $ports [lindex [regexp -inline {\.subckt t_ports ([A-Z ]+)\n} [read_text [file join $output spice t_ports.spice]]] 1]
        set found {}
        foreach {all layer name} [regexp -all -inline {rlabel (metal\d) [-\d ]+ ([A-Z]+)\nport} [read_text [file join $output mag t_ports.mag]]] {
            lappend found $name
        }
        harness::equal $ports $found
    }
}
harness::case "switch array has a tap strip between every two columns" {
    arotile::switch_array t_strips -type nfet_g5v0d10v5 -w 2 -nf 2 -columns 4
    set layout [read_text [file join $output mag t_strips.mag]]
    set taps [lindex [regexp -inline {<< mvpsubdiff >>\n((rect [-\d ]+\n)+)} $layout] 1]
    set sides {}
    foreach {all x1 y1 x2 y2} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $taps] {
        if {$x2 - $x1 == [arotile::ring_width] / 5 && $x1 ni $sides} {
            lappend sides $x1
        }
    }
    # two sides of the ring and three strips, in Magic's units of 5 nm
    harness::equal 5 [llength $sides]
}
harness::case "every sweep cell's lines stay within its model bins" {
    source [file join $root primitives sweep.tcl]
    foreach {cell generator options} $sweep {
        if {$generator ni {mos switch_array mirror cc_pair}} {
            continue
        }
        arotile::$generator t_sweep {*}$options
        set type [dict get $options -type]
        foreach line [device_lines t_sweep] {
            if {![regexp {w=([0-9.]+)} $line all size] || $size * 1000 > [arotile::device $type wline]} {
                error "$cell: line '$line' is wider than [arotile::device $type wline] nm"
            }
        }
    }
}

# sweep and signoff list the same cells, each in its own configuration
foreach config {primitives transistors switches matched passives} {
    harness::case "sweep and $config.toml name the same cells" {
        source [file join $root primitives sweep.tcl]
        set swept {}
        foreach {cell generator options} $sweep {
            if {[sweep_configuration $cell $generator] eq $config} {
                lappend swept $cell
            }
        }
        set toml [read_text [file join $root signoff $config.toml]]
        if {![regexp {cells = \[([^\]]*)\]} $toml all listed]} {
            error "no cells list in $config.toml"
        }
        set signed {}
        foreach {all cell} [regexp -all -inline {"([^"]+)"} $listed] {
            lappend signed $cell
        }
        if {$swept eq ""} {
            error "the sweep has no $config cell"
        }
        harness::equal [lsort $swept] [lsort $signed]
    }
}
harness::case "the build refuses an unknown or empty AROTILE_CONFIGS before it draws" {
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    foreach {configs pattern} {nokit {no configuration nokit} {} {AROTILE_CONFIGS is empty}} {
        set status [catch {
            exec env AROTILE_CONFIGS=$configs magic -dnull -noconsole -rcfile $rc \
                [file join $root primitives build.tcl] </dev/null
        } output]
        harness::equal 1 $status
        if {![regexp $pattern $output]} {
            error "the build said: [lindex [split $output \n] end]"
        }
    }
}
harness::case "the sweep's bench cells go to primitives and an unknown generator is refused" {
    source [file join $root primitives sweep.tcl]
    harness::equal primitives [sweep_configuration sw_n5v_w7_l050_nf8_c2 switch_array]
    harness::equal switches [sweep_configuration sw_n5v_w6_l050_nf8_c2 switch_array]
    harness::equal switches [sweep_configuration sw_n5v_w2_l050_nf2_c1 switch_array]
    harness::refused {no configuration signs off nokit cells} {sweep_configuration t_cell nokit}
}

exit [harness::finish]
