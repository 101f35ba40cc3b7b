# Stand-ins and decks that the testbench suites share. A suite keeps its
# own parameter defaults and stand-in file and passes them in.

namespace eval bench {}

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

proc bench::stand_ins {defaults file args} {
    return "[parameters $defaults {*}$args].include $file\n"
}

# the stand-ins without one of them
proc bench::without {defaults file cell} {
    set text [matching::read_text $file]
    if {![regsub "\\.subckt $cell .*?\\.ends\n" $text "" text]} {
        error "the stand-ins hold no $cell"
    }
    return [parameters $defaults]$text
}

# the stand-ins with a line added to one of them
proc bench::with_line {defaults file cell line args} {
    set text [matching::read_text $file]
    if {![regsub "(\\.subckt $cell \[^\n\]*\n)" $text "\\1$line\n" text]} {
        error "the stand-ins hold no $cell"
    }
    return [parameters $defaults {*}$args]$text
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
