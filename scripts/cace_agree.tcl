#!/usr/bin/env tclsh

package require yaml

namespace eval cace_agree {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable datasheet_path [file join $root cace primitives.yaml]
    variable limits_path [file join $root signoff primitives.limits.toml]
    variable config signoff/primitives.toml
    variable tolerance_pct 1
    variable largest 1.7976931348623157e308
    variable corner_keys {name process vdd temp res cap}
    variable matched_keys {process res cap temp vdd}
}

proc cace_agree::read_text {path what} {
    if {![file isfile $path]} {
        error "$what $path is missing"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# plain decimals only, because string is double takes nan, inf and 0x10
proc cace_agree::number {text what} {
    variable largest
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        error "$what is not a number: '$text'"
    }
    scan $text %g value
    if {abs($value) > $largest} {
        error "$what is out of range: '$text'"
    }
    return $value
}

# datasheet
proc cace_agree::datasheet {path parameter} {
    set text [read_text $path datasheet]
    if {[catch {yaml::yaml2dict $text} sheet]} {
        error "datasheet $path does not parse: $sheet"
    }
    if {[catch {dict get $sheet parameters} parameters] || [catch {dict size $parameters}]} {
        error "datasheet $path has no parameters"
    }
    if {![dict exists $parameters $parameter]} {
        error "datasheet $path has no parameter $parameter; it has [join [dict keys $parameters] {, }]"
    }
    set tool {}
    catch {set tool [dict get $parameters $parameter tool ngspice]}
    if {![dict exists $tool template] || ![dict exists $tool variables]} {
        error "parameter $parameter of $path names no ngspice template and variables"
    }
    set bench [file rootname [file tail [dict get $tool template]]]
    set variables [dict get $tool variables]
    if {$bench eq "" || [llength $variables] == 0} {
        error "parameter $parameter of $path has an empty template or no variables"
    }
    if {[llength [lsort -unique $variables]] != [llength $variables]} {
        error "parameter $parameter of $path repeats a variable: $variables"
    }
    return [dict create bench $bench variables $variables]
}

proc cace_agree::check_figures {figures variables} {
    if {[llength $figures] == 0} {
        error "no figure was named"
    }
    foreach figure $figures {
        if {$figure ni $variables} {
            error "figure $figure is not among the variables ([join $variables {, }])"
        }
    }
}

# limits file
proc cace_agree::corner_value {key text where} {
    if {$key in {name process res cap}} {
        if {![regexp {^"([^"\\]*)"$} $text -> value] && ![regexp {^'([^']*)'$} $text -> value]} {
            error "$where: $key must be a quoted string, not $text"
        }
        return $value
    }
    return [number $text "$where: $key"]
}

proc cace_agree::close_corner {corner where} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "$where: the corner has no $key"
        }
    }
    foreach key {res cap} {
        if {![dict exists $corner $key]} {
            dict set corner $key nom
        }
    }
    return $corner
}

# Only [[corner]] tables are read. A line in one that is not a plain key
# with a string or a number is refused, because an inline table or array
# would change the corner in a way CACE's conditions cannot show.
proc cace_agree::corners {text {source limits}} {
    variable corner_keys
    set corners {}
    set inside 0
    set start 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^\[} $line]} {
            if {$inside} {
                lappend corners [close_corner $corner "$source line $start"]
            }
            set inside [regexp {^\[\[\s*corner\s*\]\]\s*(#.*)?$} $line]
            set corner {}
            set start $number
            continue
        }
        if {!$inside || $line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set where "$source line $number"
        if {![regexp {^([A-Za-z_]+)\s*=\s*("[^"]*"|'[^']*'|[^\s#"']+)\s*(#.*)?$} $line -> key value]} {
            error "$where does not parse: $line"
        }
        if {$key ni $corner_keys} {
            error "$where: unknown corner key $key"
        }
        if {[dict exists $corner $key]} {
            error "$where: $key is given twice"
        }
        dict set corner $key [corner_value $key $value $where]
    }
    if {$inside} {
        lappend corners [close_corner $corner "$source line $start"]
    }
    return $corners
}

proc cace_agree::corner {path name} {
    set found {}
    set names {}
    foreach corner [corners [read_text $path "limits file"] $path] {
        lappend names [dict get $corner name]
        if {[dict get $corner name] eq $name} {
            lappend found $corner
        }
    }
    if {[llength $found] == 0} {
        error "there is no corner $name in $path; there are [join $names {, }]"
    }
    if {[llength $found] > 1} {
        error "corner $name is given [llength $found] times in $path"
    }
    return [lindex $found 0]
}

# runs
proc cace_agree::conditions {path} {
    set text [read_text $path conditions]
    if {[catch {yaml::yaml2dict $text} conditions] || [catch {dict size $conditions}]} {
        error "conditions $path do not parse"
    }
    return $conditions
}

proc cace_agree::matches {conditions corner {source conditions}} {
    variable matched_keys
    foreach key [concat $matched_keys netlist] {
        if {![dict exists $conditions $key]} {
            error "$source have no $key"
        }
    }
    if {[dict get $conditions netlist] ne "schematic"} {
        return 0
    }
    foreach key $matched_keys {
        set value [dict get $conditions $key]
        if {$key in {temp vdd}} {
            if {[number $value "$key of $source"] != [dict get $corner $key]} {
                return 0
            }
        } elseif {$value ne [dict get $corner $key]} {
            return 0
        }
    }
    return 1
}

# Every run folder must have its conditions, because the one that is
# missing them could be the one at the corner.
proc cace_agree::find_run {folder corner} {
    if {![file isdirectory $folder]} {
        error "parameter folder $folder is missing"
    }
    set found {}
    foreach run [lsort -dictionary [glob -nocomplain -directory $folder -type d run_*]] {
        set path [file join $run conditions.yaml]
        set conditions [conditions $path]
        if {[matches $conditions $corner $path]} {
            lappend found [list $run $conditions]
        }
    }
    set name [dict get $corner name]
    if {[llength $found] == 0} {
        error "no schematic run in $folder is at corner $name"
    }
    if {[llength $found] > 1} {
        set runs [lmap entry $found {file tail [lindex $entry 0]}]
        error "[llength $found] schematic runs in $folder are at corner $name: [join $runs {, }]"
    }
    return [lindex $found 0]
}

proc cace_agree::data_path {run conditions} {
    foreach key {filename N} {
        if {![dict exists $conditions $key]} {
            error "conditions of $run have no $key"
        }
    }
    file join $run "[dict get $conditions filename]_[dict get $conditions N].data"
}

proc cace_agree::read_data {path variables} {
    set lines {}
    foreach line [split [read_text $path data] \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] != 1} {
        error "data $path holds [llength $lines] lines, not one"
    }
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $words] != [llength $variables]} {
        error "data $path holds [llength $words] numbers for [llength $variables] variables ([join $variables {, }])"
    }
    set values {}
    foreach variable $variables word $words {
        number $word "$variable in $path"
        dict set values $variable $word
    }
    return $values
}

# signoff
proc cace_agree::signoff_figures {line bench corner} {
    if {![regexp {^(\S+) (\S+): (.+)$} $line -> named_bench named_corner list]} {
        error "signoff's first line does not parse: '$line'"
    }
    if {$named_bench ne $bench || $named_corner ne $corner} {
        error "signoff's first line is for $named_bench $named_corner, not $bench $corner: '$line'"
    }
    set figures {}
    foreach pair [split [string map {", " \n} $list] \n] {
        if {![regexp {^(\w+)=(\S+)$} $pair -> name value] || [dict exists $figures $name]} {
            error "signoff's first line does not parse at '$pair': '$line'"
        }
        dict set figures $name $value
    }
    return $figures
}

proc cace_agree::signoff_line {bench corner} {
    variable root
    variable config
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH"
    }
    set command [list signoff sim $config $bench --corner $corner --schematic]
    set here [pwd]
    cd $root
    set status [catch {exec -ignorestderr -- {*}$command} output options]
    cd $here
    if {$status != 0} {
        set tail [join [lrange [split $output \n] end-3 end] " | "]
        error "'[join $command]' failed: $tail"
    }
    return [lindex [split $output \n] 0]
}

# comparison
proc cace_agree::compare {figure corner cace signoff} {
    variable tolerance_pct
    set cace_value [number $cace "CACE's $figure"]
    set signoff_value [number $signoff "signoff's $figure"]
    if {$signoff_value == 0.0} {
        error "signoff's $figure is 0 at $corner, so no relative difference can be taken"
    }
    set difference [expr {100.0 * ($cace_value - $signoff_value) / abs($signoff_value)}]
    set line [format "%s at %s: cace %s, signoff %s, difference %.3g %%" \
        $figure $corner $cace $signoff $difference]
    set agrees [expr {abs($cace_value - $signoff_value) <= $tolerance_pct / 100.0 * abs($signoff_value)}]
    return [list $line $agrees]
}

proc cace_agree::agree {figures corner cace signoff} {
    foreach figure $figures {
        if {![dict exists $cace $figure]} {
            error "CACE's data has no $figure"
        }
        if {![dict exists $signoff $figure]} {
            error "signoff's line has no $figure"
        }
    }
    set lines {}
    set failed {}
    foreach figure $figures {
        lassign [compare $figure $corner [dict get $cace $figure] [dict get $signoff $figure]] line agrees
        lappend lines $line
        if {!$agrees} {
            lappend failed $figure
        }
    }
    return [list $lines $failed]
}

proc cace_agree::run {run_folder parameter corner_name figures} {
    variable datasheet_path
    variable limits_path
    if {![file isdirectory $run_folder]} {
        error "run folder $run_folder is missing"
    }
    set folder [file join $run_folder parameters $parameter]
    if {![file isdirectory $folder]} {
        error "run folder $run_folder has no parameter folder $parameter"
    }

    set sheet [datasheet $datasheet_path $parameter]
    check_figures $figures [dict get $sheet variables]
    set corner [corner $limits_path $corner_name]

    lassign [find_run $folder $corner] run conditions
    set cace [read_data [data_path $run $conditions] [dict get $sheet variables]]

    set bench [dict get $sheet bench]
    set signoff [signoff_figures [signoff_line $bench $corner_name] $bench $corner_name]
    agree $figures $corner_name $cace $signoff
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh scripts/cace_agree.tcl RUN_FOLDER PARAMETER CORNER FIGURE ..."
        exit 1
    }
    set figures [lassign $argv run_folder parameter corner_name]
    if {[catch {cace_agree::run [file normalize $run_folder] $parameter $corner_name $figures} result]} {
        puts stderr "cace_agree: $result"
        exit 1
    }
    lassign $result lines failed
    puts [join $lines \n]
    if {[llength $failed] > 0} {
        puts stderr "cace_agree: [join $failed {, }] differs from signoff by more than\
            $cace_agree::tolerance_pct % at $corner_name"
        exit 1
    }
}
