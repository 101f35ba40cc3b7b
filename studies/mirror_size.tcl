#!/usr/bin/env tclsh
# Ratio error of 3:4 NMOS mirrors of three unit sizes after extraction,
# through the mirror half of the matching bench. Run from the project root
# after make build:
#   tclsh studies/mirror_size.tcl

source [file join [file dirname [file normalize [info script]]] matching.tcl]

namespace eval mirror_size {
    variable sizes {3 3 4 4 5 5}
    variable folder [file join $matching::root build study mirror_size]
}

proc mirror_size::cell {width length} {
    return [format mr_n5v_w%s_l%s_nf2_r3to4_cc $width $length]
}

proc mirror_size::build {} {
    variable sizes
    variable folder
    global env
    set script "lappend auto_path [list $matching::root]\n"
    append script "if {\[catch {\n    package require arotile\n    arotile::set_output [list $folder]\n"
    foreach {width length} $sizes {
        append script "    arotile::mirror [cell $width $length] -w $width -l $length -nf 2 -ratio 3:4 -placement centroid\n"
    }
    append script "} message\]} {\n    puts stderr \$message\n    exit 1\n}\nexit 0\n"
    matching::write_text [file join $folder build.tcl] $script
    set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    exec magic -dnull -noconsole -rcfile $magicrc [file join $folder build.tcl] </dev/null >& [file join $folder build.log]
    foreach {width length} $sizes {
        if {![file exists [file join $folder mag [cell $width $length].mag]]} {
            error "Magic did not write [cell $width $length] (see [file join $folder build.log])"
        }
    }
}

# signoff's extraction, the netlist that its benches simulate
proc mirror_size::extract {} {
    variable sizes
    variable folder
    set cells {}
    foreach {width length} $sizes {
        lappend cells [cell $width $length]
    }
    set relative [string range $folder [string length $matching::root/] end]
    set config "kind = \"analog\"\nkit = \"sky130\"\n"
    foreach {name process temp} {tt tt 27 ss_cold ss -40 ff_hot ff 85} {
        append config "\[\[corner\]\]\nname = \"$name\"\nprocess = \"$process\"\nvdd = 2.0\ntemp = $temp\n"
    }
    append config "\[\[spec\]\]\nname = \"area\"\nfigure = \"[lindex $cells 0].area_um2\"\nmax = 1000000\n"
    append config "\[library\]\ncells = \[\"[join $cells {", "}]\"\]\n"
    append config "layout = \"$relative/mag/{cell}.mag\"\nschematic = \"$relative/spice/{cell}.spice\"\n"
    matching::write_text [file join $folder cells.toml] $config
    set home [pwd]
    cd $matching::root
    set failed [catch {exec signoff extract [file join $relative cells.toml] {*}$cells >& [file join $folder extract.log]}]
    cd $home
    if {$failed} {
        error "signoff extract failed (see [file join $folder extract.log])"
    }
}

proc mirror_size::study {} {
    variable sizes
    variable folder
    file delete -force $folder
    file mkdir $folder
    build
    extract

    # the bench names the reference mirror, so each candidate stands in for it
    set reference [read_reference]
    set pair [matching::read_text [file join $matching::root build spice $matching::pair.spice]]
    set table [format "%-28s %8s %8s %8s\n" cell tt ss_cold ff_hot]
    foreach {width length} $sizes {
        set name [cell $width $length]
        set netlist [matching::read_text [file join $matching::root build extracted $name.spice]]
        regsub -all "\\m$name\\M" $netlist $reference netlist
        set row [list $name]
        foreach corner {tt ss_cold ff_hot} {
            set result [matching::run_bench [file join $folder $name $corner] [matching::header $corner] "$netlist\n$pair"]
            lappend row [matching::figure $result ratio_error_pct]
        }
        append table [format "%-28s %8.3f %8.3f %8.3f\n" {*}$row]
    }
    matching::write_text [file join $folder results.txt] $table
    return $table
}

proc mirror_size::read_reference {} {
    set deck [matching::read_text [file join $matching::root build benches tb_matching.spice]]
    if {![regexp -line {^xmirror\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s*$} $deck -> reference]} {
        error "build/benches/tb_matching.spice has no xmirror line"
    }
    return $reference
}

if {[info exists argv0] && [info script] eq $argv0} {
    if {[catch {puts -nonewline [mirror_size::study]} message]} {
        puts stderr "mirror_size: $message"
        exit 1
    }
    exit 0
}
