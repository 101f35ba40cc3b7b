set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
source studies/matching.tcl
package require json

namespace eval options {
    variable root $::root
    variable cases [file join $::root tests cases options]
    variable runs [file join $::root build test options]
    variable cace [file join $::root build cace-venv bin cace]
    variable depth 8
    variable pair {([A-Za-z_]\w*)\s*=\s*([^\s=]+)}
}

proc options::path {} {
    variable root
    return [file join $root signoff options.spice]
}

proc options::show {path} {
    variable root
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

proc options::inside {path} {
    variable root
    return [expr {[string first $root/ $path] == 0}]
}

proc options::read_text {path what} {
    if {![file isfile $path]} {
        error "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc options::write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# cards
proc options::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $cards] > 0} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards [string trim $line]
        }
    }
    return $cards
}

proc options::pairs {text} {
    variable pair
    set pairs {}
    foreach {all key value} [regexp -all -inline $pair $text] {
        lappend pairs [string tolower $key] $value
    }
    return $pairs
}

# reltol is compared as a number, so 0.0001 reads as 1e-4
proc options::right_value {key value} {
    switch -- $key {
        method {
            return [expr {[string tolower $value] eq "gear"}]
        }
        reltol {
            return [expr {[string is double -strict $value] && $value == 1e-4}]
        }
    }
    return 0
}

# every method and reltol that a deck sets, in order, as {key value source}.
# Includes inside the project are followed and the kit's are not. Option
# commands of a control block count as cards do.
proc options::deck_settings {text folder source {level 0}} {
    variable depth
    if {$level > $depth} {
        error "[show $source]: includes nest deeper than $depth"
    }
    set found {}
    foreach card [cards $text] {
        if {[regexp -nocase {^\.inc(?:lude)?\s+"([^"]*)"} $card -> name]
                || [regexp -nocase {^\.inc(?:lude)?\s+'([^']*)'} $card -> name]
                || [regexp -nocase {^\.inc(?:lude)?\s+(\S+)} $card -> name]} {
            set path [file normalize [file join $folder $name]]
            if {[inside $path]} {
                set included [read_text $path "include of [show $source]"]
                lappend found {*}[deck_settings $included [file dirname $path] $path [expr {$level + 1}]]
            }
        } elseif {[regexp -nocase {^\.?opt(?:ion|ions)?(\s|$)} $card]} {
            foreach {key value} [pairs $card] {
                if {$key in {method reltol}} {
                    lappend found [list $key $value $source]
                }
            }
        }
    }
    return $found
}

# both settings must come from signoff/options.spice and from nowhere else
proc options::check_deck {settings what} {
    set file [path]
    foreach key {method reltol} {
        set seen 0
        foreach setting $settings {
            lassign $setting name value source
            if {$name ne $key} {
                continue
            }
            if {$source ne $file} {
                error "$what sets $key=$value in [show $source]; only signoff/options.spice sets it"
            }
            if {![right_value $key $value]} {
                error "$what takes $key=$value from [show $source]"
            }
            incr seen
        }
        if {$seen == 0} {
            error "$what sets no $key"
        }
    }
}

proc options::check_bench {path} {
    set settings [deck_settings [read_text $path deck] [file dirname $path] $path]
    if {[llength $settings] > 0} {
        lassign [lindex $settings 0] key value source
        error "[show $source] sets $key=$value; only signoff/options.spice sets it"
    }
}

# the options file
proc options::check_file {path} {
    variable pair
    set cards {}
    foreach card [cards [read_text $path "options file"]] {
        if {$card ne "" && [string index $card 0] ne "*"} {
            lappend cards $card
        }
    }
    if {[llength $cards] != 1} {
        error "[show $path] holds [llength $cards] cards, not one"
    }
    set card [lindex $cards 0]
    if {![regexp -nocase {^\.options?\s+(.*)$} $card -> settings]} {
        error "[show $path]: '$card' is not an .options card"
    }
    set left [string trim [regsub -all $pair $settings ""]]
    if {$left ne ""} {
        error "[show $path]: '$left' is not key=value"
    }
    set pairs [pairs $settings]
    if {[llength $pairs] != 4 || [lsort [dict keys $pairs]] ne {method reltol}} {
        error "[show $path] sets [join [dict keys $pairs] {, }], not exactly method and reltol"
    }
    dict for {key value} $pairs {
        if {![right_value $key $value]} {
            error "[show $path] sets $key=$value"
        }
    }
}

# configurations; python's TOML reader, because their arrays span lines
proc options::read_config {path} {
    if {![file isfile $path]} {
        error "configuration $path is missing"
    }
    if {[auto_execok python3] eq ""} {
        error "python3 is not on PATH"
    }
    set script {import json, sys, tomllib; data = tomllib.load(open(sys.argv[1], "rb")); include = data.get("include", []); print(json.dumps({"include": [include] if isinstance(include, str) else include, "spice": data.get("spice", {})}))}
    if {[catch {exec python3 -c $script $path 2>@1} output]} {
        error "configuration [show $path] does not parse: [lindex [split [string trim $output] \n] end]"
    }
    return [json::json2dict $output]
}

# A configuration and the files it includes add up, so all of them are
# read. Neither [spice] options nor init lines may set method or reltol.
proc options::check_config {path} {
    variable root
    set file [path]
    set chain [list [file normalize $path]]
    set loaded {}
    for {set index 0} {$index < [llength $chain]} {incr index} {
        set config [lindex $chain $index]
        set data [read_config $config]
        foreach name [dict get $data include] {
            set next [file normalize [file join $root $name]]
            if {$next in $chain} {
                error "[show $config] includes $name a second time"
            }
            lappend chain $next
        }

        set spice [dict get $data spice]
        set lines {}
        if {[dict exists $spice options]} {
            lappend lines [dict get $spice options]
        }
        if {[dict exists $spice init]} {
            lappend lines {*}[dict get $spice init]
        }
        foreach line $lines {
            foreach {key value} [pairs $line] {
                if {$key in {method reltol}} {
                    error "[show $config] sets $key=$value in its \[spice\] table; only signoff/options.spice sets it"
                }
            }
        }
        if {[dict exists $spice include]} {
            foreach name [dict get $spice include] {
                lappend loaded [file normalize [file join $root $name]]
            }
        }
    }

    if {$file ni $loaded} {
        error "[show $path] does not load signoff/options.spice"
    }
    foreach other $loaded {
        if {$other ne $file} {
            set settings [deck_settings [read_text $other "spice include of [show $path]"] [file dirname $other] $other]
            if {[llength $settings] > 0} {
                lassign [lindex $settings 0] key value source
                error "[show $path] loads [show $source], which sets $key=$value"
            }
        }
    }
    check_file $file
}

# CACE's own netlists, one for each parameter, as parameter and path
proc options::cace_netlists {datasheet folder parameters} {
    variable cace
    if {![file executable $cace]} {
        error "CACE is not installed at [show $cace]"
    }
    file delete -force $folder
    file mkdir $folder
    set log [file join $folder cace.out]
    if {[catch {exec $cace $datasheet -s schematic -p {*}$parameters -j 1 --no-progress-bar \
            --run-path $folder >& $log}]} {
        error "CACE failed on [show $datasheet]; see [show $log]"
    }
    set runs [glob -nocomplain -directory $folder -type d RUN_*]
    if {[llength $runs] != 1} {
        error "CACE left [llength $runs] run folders in [show $folder]"
    }
    set netlists {}
    foreach parameter $parameters {
        set found [glob -nocomplain -directory [file join [lindex $runs 0] parameters $parameter] -type f run_*/*.spice]
        if {[llength $found] != 1} {
            error "CACE wrote [llength $found] netlists for $parameter"
        }
        dict set netlists $parameter [lindex $found 0]
    }
    return $netlists
}

proc options::check_netlist {path} {
    check_deck [deck_settings [read_text $path netlist] [file dirname $path] $path] "CACE's netlist [show $path]"
}

# the datasheet on copies of the templates without the include
proc options::stripped_datasheet {folder} {
    variable root
    set line ".include CACE\\{root\\}/signoff/options.spice\n"
    foreach template [glob -directory [file join $root cace templates] *.sch] {
        set text [read_text $template template]
        set stripped [string map [list $line ""] $text]
        if {$stripped eq $text} {
            error "[show $template] has no line $line"
        }
        write_text [file join $folder templates [file tail $template]] $stripped
    }
    set relative [show $folder]
    set text [read_text [file join $root cace primitives.yaml] datasheet]
    set text [string map [list "  root: ..\n" "  root: $root\n" \
        "  templates: cace/templates\n" "  templates: $relative/templates\n" \
        "  netlist: build/cace/netlist\n" "  netlist: $relative/netlist\n" \
        "  documentation: build/cace/documentation\n" "  documentation: $relative/documentation\n"] $text]
    set datasheet [file join $folder primitives.yaml]
    write_text $datasheet $text
    return $datasheet
}

# runs a script with a namespace variable set to another value, then restores it
proc options::swapped {name value script} {
    upvar #0 $name variable
    set saved $variable
    set variable $value
    set code [catch {uplevel 1 $script} result settings]
    set variable $saved
    return -options $settings $result
}

set cases $options::cases
set runs $options::runs
file delete -force $runs
set file [options::path]
set include ".include $file\n"

# a root without the options file, and one whose file says trap
set bare [file join $runs bare]
options::write_text [file join $bare signoff passives.toml] \
    "kind = \"analog\"\nkit = \"sky130\"\n\n\[spice\]\ninclude = \[\"signoff/options.spice\"\]\n"
set trap_root [file join $runs trap_root]
file mkdir [file join $trap_root signoff]
file copy [file join $cases trap.spice] [file join $trap_root signoff options.spice]

# options file
harness::case "signoff/options.spice holds method=gear and reltol=1e-4" {
    options::check_file $file
    options::check_file [file join $cases gear.spice]
}

harness::case "an options file with method=trap is refused" {
    harness::refused {trap.spice sets method=trap} {options::check_file [file join $cases trap.spice]}
}

harness::case "an options file with reltol=1e-3 is refused" {
    harness::refused {loose_reltol.spice sets reltol=1e-3} {options::check_file [file join $cases loose_reltol.spice]}
}

harness::case "an options file with a second card is refused" {
    harness::refused {second_card.spice holds 2 cards, not one} {options::check_file [file join $cases second_card.spice]}
}

harness::case "an options file with a third setting is refused" {
    harness::refused {sets method, reltol, maxord, not exactly} {options::check_file [file join $cases third_setting.spice]}
}

harness::case "a missing options file is refused" {
    harness::refused {options file .*bare/signoff/options.spice is missing} {
        options::check_file [file join $bare signoff options.spice]
    }
}

# configurations
set configs {}
foreach path [lsort [concat [glob -directory [file join $root signoff] *.toml] [glob -directory [file join $root studies] *.toml]]] {
    if {![string match *.limits.toml $path]} {
        lappend configs $path
    }
}

harness::case "the configurations are found" {
    if {[llength $configs] < 9} {
        error "only [llength $configs] configurations: $configs"
    }
}

foreach config $configs {
    harness::case "[options::show $config] loads signoff/options.spice and sets neither method nor reltol" {
        options::check_config $config
    }
}

harness::case "the options may come from an included limits file" {
    options::check_config [file join $cases chain.toml]
}

harness::case "a configuration without the include is refused" {
    harness::refused {no_include.toml does not load signoff/options.spice} {
        options::check_config [file join $cases no_include.toml]
    }
}

harness::case "a configuration loading a copy of the file is refused" {
    harness::refused {copied_file.toml does not load signoff/options.spice} {
        options::check_config [file join $cases copied_file.toml]
    }
}

harness::case "a configuration with method=trap in spice.options is refused" {
    harness::refused {trap_options.toml sets method=trap in its \[spice\] table} {
        options::check_config [file join $cases trap_options.toml]
    }
}

harness::case "a configuration with reltol=1e-3 in spice.options is refused" {
    harness::refused {reltol_options.toml sets reltol=1e-3 in its \[spice\] table} {
        options::check_config [file join $cases reltol_options.toml]
    }
}

harness::case "a configuration with an option line in spice.init is refused" {
    harness::refused {init_option.toml sets method=trap} {options::check_config [file join $cases init_option.toml]}
}

harness::case "a configuration with a second include that sets the method is refused" {
    harness::refused {loads tests/cases/options/trap.spice, which sets method=trap} {
        options::check_config [file join $cases second_include.toml]
    }
}

harness::case "a configuration whose limits file is missing is refused" {
    harness::refused {configuration .*absent.limits.toml is missing} {
        options::check_config [file join $cases missing_limits.toml]
    }
}

harness::case "a garbled configuration is refused" {
    harness::refused {garbled.toml does not parse} {options::check_config [file join $cases garbled.toml]}
}

harness::case "a configuration whose options file is missing is refused" {
    options::swapped ::options::root $bare {
        harness::refused {options file .*bare/signoff/options.spice is missing} {
            options::check_config [file join $bare signoff passives.toml]
        }
    }
}

# decks
harness::case "a deck that sets trap after the include is refused" {
    harness::refused {sets method=trap in deck; only signoff} {
        options::check_deck [options::deck_settings "$include.options method=trap\n" $root deck] deck
    }
}

harness::case "a deck that sets trap before the include is refused" {
    harness::refused {sets method=trap in deck; only signoff} {
        options::check_deck [options::deck_settings ".options method=trap\n$include" $root deck] deck
    }
}

harness::case "a deck without the include is refused" {
    harness::refused {deck sets no method} {
        options::check_deck [options::deck_settings ".option seed=1\n.temp 27\n" $root deck] deck
    }
}

harness::case "every testbench deck leaves method and reltol to signoff/options.spice" {
    set decks [glob -nocomplain -directory [file join $root build benches] *.spice]
    if {[llength $decks] == 0} {
        error "no decks in build/benches (make build)"
    }
    foreach deck $decks {
        options::check_bench $deck
    }
}

harness::case "a testbench deck with an option command in its control block is refused" {
    harness::refused {bench_trap.spice sets method=trap} {options::check_bench [file join $cases bench_trap.spice]}
}

harness::case "a testbench deck that sets reltol on a continuation line is refused" {
    harness::refused {bench_continued.spice sets reltol=1e-3} {
        options::check_bench [file join $cases bench_continued.spice]
    }
}

# plain ngspice header
harness::case "matching::header loads signoff/options.spice at every corner" {
    foreach corner {tt ss_cold ff_hot} {
        set header [matching::header $corner]
        if {[string first $include $header] < 0} {
            error "the header at $corner has no line $include"
        }
        options::check_deck [options::deck_settings $header $root header] "matching::header $corner"
    }
    options::check_deck [options::deck_settings [matching::header tt 7] $root header] "matching::header tt 7"
}

harness::case "matching::header without the options file is refused" {
    options::swapped ::matching::root $bare {
        harness::refused {no options file .*bare/signoff/options.spice} {matching::header tt}
    }
}

harness::case "matching::header with a trap options file is refused" {
    options::swapped ::matching::root $trap_root {
        options::swapped ::options::root $trap_root {
            harness::refused {takes method=trap from signoff/options.spice} {
                options::check_deck [options::deck_settings [matching::header tt] $trap_root header] header
            }
        }
    }
}

# CACE's own netlists
harness::case "CACE's netlist of every template loads signoff/options.spice" {
    set netlists [options::cace_netlists [file join $root cace primitives.yaml] [file join $runs cace] \
        {switch_typical matching_typical}]
    set benches {}
    dict for {parameter netlist} $netlists {
        options::check_netlist $netlist
        lappend benches [file rootname [file tail $netlist]]
    }
    set templates {}
    foreach template [glob -directory [file join $root cace templates] *.sch] {
        lappend templates [file rootname [file tail $template]]
    }
    harness::equal [lsort $templates] [lsort $benches]
}

harness::case "CACE's netlist from a template without the include is refused" {
    set datasheet [options::stripped_datasheet [file join $runs stripped]]
    set netlists [options::cace_netlists $datasheet [file join $runs stripped runs] switch_typical]
    harness::refused {CACE's netlist .*switch.spice sets no method} {
        options::check_netlist [dict get $netlists switch_typical]
    }
}

exit [harness::finish]
