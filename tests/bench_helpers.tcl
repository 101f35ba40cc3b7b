# Stand-ins and decks that the testbench suites share. A suite keeps its
# own parameter defaults and stand-in file and passes them in.

namespace eval bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable blocks {ubc_n ubc_p bias}
}

source [file join $bench::root scripts watch_nodes.tcl]

# a netlisted deck without its title line
proc bench::body {deck name} {
    if {$deck eq ""} {
        error "$name was not netlisted"
    }
    set lines [split [matching::read_text $deck] \n]
    return [join [lrange $lines 1 end] \n]
}

proc bench::parameters {defaults args} {
    foreach {name value} $args {
        if {![dict exists $defaults $name]} {
            error "no stand-in parameter $name"
        }
    }
    set text ""
    dict for {name value} [dict merge $defaults $args] {
        append text ".param $name=$value\n"
    }
    return $text
}

# The benches watch every node that scripts/watch_nodes.tcl lists for the
# drawn blocks, so each stand-in of a block holds each of them as a
# resistor to GND, in stub cells under the drawn instance names.
proc bench::watched {text} {
    variable root
    variable blocks
    set stubs ""
    foreach block $blocks {
        if {![regexp "\\.subckt $block " $text]} {
            continue
        }
        set members [dict create]
        foreach node [watch::listed [file join $root build spice $block.spice]] {
            set parts [split $node .]
            set path ""
            foreach part [lrange $parts 0 end-1] {
                set member [list instance $part]
                if {![dict exists $members $path] || $member ni [dict get $members $path]} {
                    dict lappend members $path $member
                }
                set path [string trimleft $path.$part .]
            }
            dict lappend members $path [list node [lindex $parts end]]
        }
        dict for {path entries} $members {
            set lines ""
            foreach entry $entries {
                lassign $entry kind name
                if {$kind eq "instance"} {
                    append lines "$name GND [stub $block [string trimleft $path.$name .]]\n"
                } else {
                    append lines "rwatched_$name $name GND 1g\n"
                }
            }
            if {$path eq ""} {
                regsub "(\\.subckt $block \[^\n\]*\n)" $text "\\1$lines" text
            } else {
                append stubs "\n.subckt [stub $block $path] GND\n$lines.ends\n"
            }
        }
    }
    return $text$stubs
}

# the bench's deck with one watched node taken out of its list, written to
# path, and the listed nodes that the shortened deck leaves unwatched
proc bench::unwatched_without {deck netlists node path} {
    set text [matching::read_text $deck]
    if {![regsub -nocase "(\\s)[string map {. \\.} $node](\\s)" $text {\1\2} text]} {
        error "the bench does not watch $node"
    }
    matching::write_text $path $text
    return [watch::unwatched $path $netlists]
}

proc bench::stub {block path} {
    return watched_${block}_[string map {. _} $path]
}

proc bench::stand_ins {defaults file args} {
    return [parameters $defaults {*}$args][watched [matching::read_text $file]]
}

# the stand-ins without one of them
proc bench::without {defaults file cell} {
    set text [matching::read_text $file]
    if {![regsub "\\.subckt $cell .*?\\.ends\n" $text "" text]} {
        error "the stand-ins hold no $cell"
    }
    return [parameters $defaults][watched $text]
}

# the stand-ins with a line added to one of them
proc bench::with_line {defaults file cell line args} {
    set text [matching::read_text $file]
    if {![regsub "(\\.subckt $cell \[^\n\]*\n)" $text "\\1$line\n" text]} {
        error "the stand-ins hold no $cell"
    }
    return [parameters $defaults {*}$args][watched $text]
}

proc bench::no_vdd {header} {
    return [regsub -line {^\.param vdd=.*$} $header ""]
}

# every line that looks like "name = number"
proc bench::named_lines {log} {
    set names {}
    foreach line [split $log \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            lappend names $name
        }
    }
    return $names
}

# lines of a log that name an error
proc bench::errors {log} {
    return [lsearch -all -inline -regexp [split $log \n] {(?i)error}]
}
