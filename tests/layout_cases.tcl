# Magic ends a failing script with status 0, so a suite that cannot load
# the library reports the failed case itself
if {[catch {package require arotile} message]} {
    puts "FAIL load arotile: $message"
    puts "0 passed, 1 failed"
    exit 1
}

proc start_output {suite} {
    global root output
    set output [file join $root build test $suite]
    file delete -force $output
    file mkdir $output
    arotile::set_output $output
}

proc written {cell} {
    global output
    return [expr {[file exists [file join $output mag $cell.mag]] ||
                  [file exists [file join $output spice $cell.spice]]}]
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc device_lines {cell} {
    global output
    set lines {}
    foreach line [split [read_text [file join $output spice $cell.spice]] \n] {
        if {[string match X* $line]} {
            lappend lines $line
        }
    }
    return $lines
}

# a refused call writes nothing and leaves no cell in Magic
proc refused {cell pattern script} {
    set message [uplevel 1 [list harness::refused $pattern $script]]
    if {[written $cell]} {
        error "a refused call wrote files for $cell"
    }
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "a refused call left cell $cell in Magic"
    }
    return $message
}
