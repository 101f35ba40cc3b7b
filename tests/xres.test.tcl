set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root
source [file join $root tests harness.tcl]
source [file join $root tests layout_cases.tcl]
start_output xres

# nm in one unit of a saved layout; Magic leaves out the scale line when
# the whole cell lies on its 10 nm grid
proc mag_unit {text} {
    set unit 10.0
    if {[regexp {\nmagscale (\d+) (\d+)\n} $text all numerator denominator]} {
        set unit [expr {10.0 * $numerator / $denominator}]
    }
    return $unit
}

# rectangles of one layer in nm
proc layer_rects {cell layer} {
    global output
    set text [read_text [file join $output mag $cell.mag]]
    set unit [mag_unit $text]
    set block [lindex [regexp -inline "<< $layer >>\n((rect \[-\\d \]+\n)+)" $text] 1]
    set rects {}
    foreach {all x1 y1 x2 y2} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $block] {
        lappend rects [lmap value [list $x1 $y1 $x2 $y2] {expr {int(round($value * $unit))}}]
    }
    return [lsort -integer -index 0 $rects]
}

# labels that are no port, by name, as boxes in nm
proc joint_labels {cell} {
    global output
    set text [read_text [file join $output mag $cell.mag]]
    set unit [mag_unit $text]
    set found [dict create]
    foreach {all layer box name} [regexp -all -inline {rlabel (metal1) ([-\d ]+) 0 (J\d+)\n(?!port)} $text] {
        lassign [lmap value [lrange $box 0 3] {expr {int(round($value * $unit))}}] x1 y1 x2 y2
        dict set found $name [list $x1 $y1 $x2 $y2]
    }
    return $found
}

proc label_boxes {cell} {
    global output
    set text [read_text [file join $output mag $cell.mag]]
    set found {}
    foreach {all layer box name} [regexp -all -inline {rlabel (metal\d) ([-\d ]+) 0 ([A-Z]+)\nport} $text] {
        lappend found $name $layer
    }
    return $found
}

# The two generators share their drawing and their ranges, so every
# range case runs for both, each refusal naming its own generator.
foreach {generator device} {xres res_xhigh_po hres res_high_po} {
    # width
    harness::case "$generator: refuses -w just under 0.35" {
        refused bad_w "^arotile::$generator: -w 0.345 is out of range \\(allowed 0.35 to 5.73 um\\)" \
            {arotile::$generator bad_w -w 0.345}
    }
    harness::case "$generator: accepts -w 0.35" {
        arotile::${generator}_check good_w {-w 0.35}
    }
    harness::case "$generator: refuses -w just over 5.73" {
        refused bad_w {-w 5.735 is out of range \(allowed 0.35 to 5.73 um\)} {arotile::$generator bad_w -w 5.735}
    }
    harness::case "$generator: accepts -w 5.73" {
        arotile::${generator}_check good_w {-w 5.73}
    }
    foreach width {0.36 0.5 1 2.86 5.7} {
        harness::case "$generator: refuses -w $width, which is not a kit width" {
            refused bad_w "-w $width is not a width of $device \\(allowed 0.35, 0.69, 1.41, 2.85 or 5.73 um\\)" \
                {arotile::$generator bad_w -w $width}
        }
    }
    harness::case "$generator: accepts every kit width" {
        foreach width {0.35 0.69 1.41 2.85 5.73 0.350 1.410} {
            arotile::${generator}_check good_w [list -w $width -squares 10]
        }
    }
    harness::case "$generator: refuses -w off the 5 nm grid" {
        refused bad_w {-w 0.3501 is not on the 0.005 um grid} {arotile::$generator bad_w -w 0.3501}
    }
    foreach value {abc inf nan 0x10 {} 1e {0.35 0.69}} {
        harness::case "$generator: refuses -w '$value'" {
            refused bad_number {-w '.*' is not a number} {arotile::$generator bad_number -w $value}
        }
    }

    # squares, whose least is 0.5 um of l and whose most is 200 segments of 100 um
    foreach {width least most} {0.35 2 57142 0.69 1 28985 1.41 1 14184 2.85 1 7017 5.73 1 3490} {
        set under [expr {$least - 1}]
        set over [expr {$most + 1}]
        harness::case "$generator: -w $width refuses -squares $under" {
            refused bad_sq "-squares $under is out of range.*\\(allowed \[0-9\]+ to \[0-9\]+\\)" \
                {arotile::$generator bad_sq -w $width -squares $under}
        }
        harness::case "$generator: -w $width accepts -squares $least and $most" {
            arotile::${generator}_check good_sq [list -w $width -squares $least]
            arotile::${generator}_check good_sq [list -w $width -squares $most -segment 100]
        }
        harness::case "$generator: -w $width refuses -squares $over" {
            refused bad_sq "-squares $over is out of range( for -w $width)? \\(allowed \[0-9\]+ to $most\\)" \
                {arotile::$generator bad_sq -w $width -squares $over -segment 100}
        }
    }
    harness::case "$generator: -w 0.35 names its own least squares" {
        refused bad_sq {-squares 1 is out of range for -w 0.35 \(allowed 2 to 57142\)} {arotile::$generator bad_sq -w 0.35 -squares 1}
    }
    foreach value {2.5 ten {} {10 20}} {
        harness::case "$generator: refuses -squares '$value'" {
            refused bad_sq {-squares '.*' is not a decimal integer \(allowed 1 to 57142\)} {arotile::$generator bad_sq -squares $value}
        }
    }
    foreach value {0x10 010 { 10} +10} {
        harness::case "$generator: refuses -squares '$value', which Tcl would read as an integer" {
            refused bad_sq {-squares '.*' is not a decimal integer \(allowed 1 to 57142\)} {arotile::$generator bad_sq -squares $value}
        }
    }

    # segment length and count
    harness::case "$generator: refuses -segment just under 1" {
        refused bad_seg {-segment 0.995 is out of range \(allowed 1 to 100 um\)} {arotile::$generator bad_seg -segment 0.995}
    }
    harness::case "$generator: accepts -segment 1 and 100" {
        arotile::${generator}_check good_seg {-segment 1}
        arotile::${generator}_check good_seg {-segment 100}
    }
    harness::case "$generator: refuses -segment just over 100" {
        refused bad_seg {-segment 100.005 is out of range \(allowed 1 to 100 um\)} {arotile::$generator bad_seg -segment 100.005}
    }
    harness::case "$generator: refuses -segment off the 5 nm grid" {
        refused bad_seg {-segment 25.0001 is not on the 0.005 um grid} {arotile::$generator bad_seg -segment 25.0001}
    }
    harness::case "$generator: refuses -segment 'long'" {
        refused bad_seg {-segment 'long' is not a number} {arotile::$generator bad_seg -segment long}
    }
    harness::case "$generator: refuses 201 segments" {
        refused bad_count {-w 0.35 -squares 572 -segment 1 needs 201 segments \(allowed at most 200\)} \
            {arotile::$generator bad_count -w 0.35 -squares 572 -segment 1}
    }
    harness::case "$generator: accepts 200 segments" {
        arotile::${generator}_check good_count {-w 0.35 -squares 571 -segment 1}
    }

    # garbled input
    harness::case "$generator: refuses an option with no value" {
        refused bad_args {option -squares has no value} {arotile::$generator bad_args -w 0.35 -squares}
    }
    harness::case "$generator: refuses a stray word" {
        refused bad_args {expected an option, got 'long'} {arotile::$generator bad_args long 1}
    }
    harness::case "$generator: refuses an unknown option" {
        refused bad_args {unknown option -l \(options: -w, -squares, -segment\)} {arotile::$generator bad_args -l 10}
    }
    harness::case "$generator: refuses an option given twice" {
        refused bad_args {option -w is given twice} {arotile::$generator bad_args -w 0.35 -w 0.69}
    }
    foreach name {1abc a-b {} {two words}} {
        harness::case "$generator: refuses cell name '$name'" {
            refused $name {is not a letter followed by} {arotile::$generator $name}
        }
    }
}

# netlist and layout of both generators, each with its own device and
# Magic's name for its body layer
foreach {generator device body} {xres res_xhigh_po xpolyres hres res_high_po ppolyres} {
    set fold ${generator}_fold
    set short ${generator}_short
    harness::case "$generator: a folded resistor has one line per segment in series" {
        arotile::$generator $fold -w 0.35 -squares 20 -segment 3
        if {![written $fold]} {
            error "no files for $fold"
        }
        harness::equal [list \
            "XR1 A J1 SUB sky130_fd_pr__${device}_0p35 l=2.335" \
            "XR2 J1 J2 SUB sky130_fd_pr__${device}_0p35 l=2.335" \
            "XR3 J2 B SUB sky130_fd_pr__${device}_0p35 l=2.33"] [device_lines $fold]
    }
    harness::case "$generator: a short resistor is one line" {
        arotile::$generator $short -w 0.35 -squares 2
        harness::equal [list "XR1 A B SUB sky130_fd_pr__${device}_0p35 l=0.7"] [device_lines $short]
    }
    harness::case "$generator: every width names its own kit subcircuit" {
        foreach {width name} {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} {
            arotile::$generator t_width -w $width -squares 4
            set line [lindex [device_lines t_width] 0]
            if {![string match "* SUB sky130_fd_pr__${device}_$name l=*" $line]} {
                error "-w $width gives '$line'"
            }
        }
    }
    harness::case "$generator: the lines add up to the squares, each within -segment and 5 nm of the others" {
        foreach {width squares segment} {0.35 571 1 0.69 230 25 0.35 15494 100 5.73 20 25 1.41 7 3 2.85 3491 100} {
            arotile::$generator t_sum -w $width -squares $squares -segment $segment
            set lengths {}
            foreach line [device_lines t_sum] {
                if {![regexp { l=([0-9.]+)$} $line all length]} {
                    error "no l in '$line'"
                }
                lappend lengths [arotile::nm $length]
            }
            set total [expr [join $lengths +]]
            harness::equal [arotile::nm [expr {$width * $squares}]] $total
            set sorted [lsort -integer $lengths]
            if {[lindex $sorted end] - [lindex $sorted 0] > 5 || [lindex $sorted end] > [arotile::nm $segment] ||
                [lindex $sorted 0] < 500} {
                error "-w $width -squares $squares -segment $segment gives lengths from [lindex $sorted 0] to [lindex $sorted end] nm"
            }
        }
    }
    harness::case "$generator: ports are A B SUB in netlist and layout, on metal 1" {
        foreach cell [list $fold $short] {
            harness::equal "A B SUB" [lindex [regexp -inline {\.subckt \w+ ([A-Z ]+)\n} [read_text [file join $output spice $cell.spice]]] 1]
            harness::equal {A metal1 B metal1 SUB metal1} [label_boxes $cell]
        }
    }
    harness::case "$generator: the cell records its generator and parameters" {
        set text [read_text [file join $output mag $fold.mag]]
        if {![string match "*string arotile_generator arotile::$generator\n*" $text]} {
            error "no generator property"
        }
        if {![string match "*string arotile_parameters -w 0.35 -squares 20 -segment 3\n*" $text]} {
            error "no parameter property"
        }
    }

    harness::case "$generator: each segment is drawn 0.16 um shorter than its line, between two heads" {
        set bodies [layer_rects $fold $body]
        harness::equal 3 [llength $bodies]
        harness::equal 6 [llength [layer_rects $fold xpolycontact]]
        foreach body_rect $bodies line [device_lines $fold] {
            regexp { l=([0-9.]+)$} $line all length
            lassign $body_rect x1 y1 x2 y2
            harness::equal [expr {[arotile::nm $length] - 160}] [expr {$y2 - $y1}]
            harness::equal 350 [expr {$x2 - $x1}]
        }
    }
    harness::case "$generator: holds no body of the other resistor" {
        set other [expr {$body eq "xpolyres" ? "ppolyres" : "xpolyres"}]
        harness::equal {} [layer_rects $fold $other]
    }
    harness::case "$generator: segments keep 0.48 um apart and the ring keeps 0.48 um from them" {
        set heads [layer_rects $fold xpolycontact]
        harness::equal {0 830 1660} [lsort -integer -unique [lmap head $heads {lindex $head 0}]]
        set top [expr {2 * 2160 + 2335 - 160}]
        set outer [expr {480 + [arotile::ring_width]}]
        set ring [layer_rects $fold mvpsubdiff]
        set box [list [tcl::mathfunc::min {*}[lmap rect $ring {lindex $rect 0}]] \
                      [tcl::mathfunc::min {*}[lmap rect $ring {lindex $rect 1}]] \
                      [tcl::mathfunc::max {*}[lmap rect $ring {lindex $rect 2}]] \
                      [tcl::mathfunc::max {*}[lmap rect $ring {lindex $rect 3}]]]
        harness::equal [list [expr {-$outer}] [expr {-$outer}] [expr {2010 + $outer}] [expr {$top + $outer}]] $box
    }
    harness::case "$generator: B ends the last segment, on top after an odd count and at the bottom after an even one" {
        foreach {squares place} {20 top 16 bottom} {
            arotile::$generator t_end -w 0.35 -squares $squares -segment 3
            set pins [dict get [arotile::cell_record t_end] pins]
            set a [lrange [lsearch -inline -index 0 $pins A] 3 end]
            set b [lrange [lsearch -inline -index 0 $pins B] 3 end]
            set count [llength [device_lines t_end]]
            harness::equal [expr {($count - 1) * 830}] [lindex $b 0]
            set at [expr {[lindex $b 1] == [lindex $a 1] ? "bottom" : "top"}]
            harness::equal $place $at
        }
    }
    harness::case "$generator: each fold joint is labelled with its netlist name on the head that ends its segment, and is no port" {
        set found [joint_labels $fold]
        harness::equal {J1 J2} [dict keys $found]
        # J1 ends segment 1 at the top, J2 segment 2 at the bottom
        set top [expr {2 * 2160 + 2335 - 160}]
        harness::equal [list 0 [expr {$top - 2160}] 350 $top] [dict get $found J1]
        harness::equal {830 0 1180 2160} [dict get $found J2]
        harness::equal [list {J1 metal1} {J2 metal1}] [lmap entry [dict get [arotile::cell_record $fold] labels] {lrange $entry 0 1}]
        harness::equal {} [dict keys [joint_labels $short]]
    }
}

# The 0.5 MOhm resistor in ngspice at tt. The hand figure is the squares at
# the model's 2 kOhm sheet over its effective width plus two heads a
# segment, and it leaves out the model's 0.059 um length loss at every
# segment (0.26 % here).
harness::case "0.5 MOhm resistor simulates as squares times sheet plus heads" {
    set width 0.69
    set squares 230
    arotile::xres xres_w069_sq230 -w $width -squares $squares
    set segments [llength [device_lines xres_w069_sq230]]
    set narrowed [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0)}]
    set head [expr {188.2 / ($narrowed + 1.41)}]
    set hand [expr {$squares * 2000.0 * $width / $narrowed + 2 * $segments * $head}]

    set folder [file join $output sim]
    file mkdir $folder
    set deck [file join $folder xres_w069_sq230.sp]
    set channel [open $deck w]
    puts $channel "* resistance of xres_w069_sq230 at tt
.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include [file join $output spice xres_w069_sq230.spice]
.temp 27
XR a 0 0 xres_w069_sq230
VA a 0 DC 0.01
.control
set num_threads=1
op
let ohm = 0.01 / -i(va)
print ohm
.endc
.end"
    close $channel
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp -line {^ohm = ([-+0-9.eE]+)$} $log all ohm] || ![string is double -strict $ohm]} {
        error "no resistance in the ngspice output: $log"
    }
    puts "  xres_w069_sq230: $ohm Ohm in ngspice, [format %.0f $hand] Ohm by hand"
    harness::near $hand $ohm [expr {0.01 * $hand}]
    harness::near 500000 $ohm 10000
}

# The comparators' feedback resistor in ngspice at tt and 27 C. The hand
# figure follows the combined model of res_high_po: a head of 345.8 Ohm
# squares over the effective width plus 0.156 um at one end of each
# segment, and the body at 325 Ohm a square over l plus 0.247 um, with the
# body's coefficients from 30 C.
harness::case "hres_w035_sq1405_s45 simulates as the model's heads and body" {
    set cell hres_w035_sq1405_s45
    arotile::hres $cell -w 0.35 -squares 1405 -segment 45
    set width 0.35
    set narrowed [expr {$width - 0.001 - 0.0672 * max(0.69 - $width, 0)}]
    set head [expr {345.8312 / ($narrowed + 0.1558)}]
    set change [expr {27 - 30}]
    set heat [expr {1 + 0.514e-3 * $change + 0.122e-5 * $change * $change}]
    set hand 0.0
    set segments 0
    foreach line [device_lines $cell] {
        if {![regexp { l=([0-9.]+)$} $line all length]} {
            error "no l in '$line'"
        }
        set hand [expr {$hand + $head + 325.0 * ($length + 0.247) / $narrowed * $heat}]
        incr segments
    }
    harness::equal 11 $segments

    set folder [file join $output sim]
    file mkdir $folder
    set deck [file join $folder $cell.sp]
    set channel [open $deck w]
    puts $channel "* resistance of $cell at tt
.lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.include [file join $output spice $cell.spice]
.temp 27
XR a 0 0 $cell
VA a 0 DC 0.01
.control
set num_threads=1
op
let ohm = 0.01 / -i(va)
print ohm
.endc
.end"
    close $channel
    set log [exec ngspice -b $deck 2>@1]
    if {![regexp -line {^ohm = ([-+0-9.eE]+)$} $log all ohm] || ![string is double -strict $ohm]} {
        error "no resistance in the ngspice output: $log"
    }
    puts "  $cell: $ohm Ohm in ngspice, [format %.0f $hand] Ohm by hand"
    harness::near $hand $ohm [expr {0.001 * $hand}]
    harness::near 500000 $ohm 5000
}

exit [harness::finish]
