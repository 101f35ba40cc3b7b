set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source tests/harness.tcl
source scripts/cace_agree.tcl

set cases [file join $root tests cases cace_agree]
set sheet [file join $cases datasheet.yaml]
set limits [file join $cases limits.toml]
set variables {ron_n_ohm ron_p_ohm}
set tt [cace_agree::corner $limits tt]

proc runs {name} {
    file join $::cases runs $name parameters switch_typical
}

proc run_script {args} {
    harness::run_script scripts/cace_agree.tcl {*}$args
}

# tolerance
harness::case "cace 0.99 % above signoff agrees" {
    lassign [cace_agree::compare ron_n_ohm tt 100.99 100] line agrees
    harness::equal 1 $agrees
    harness::equal "ron_n_ohm at tt: cace 100.99, signoff 100, difference 0.99 %" $line
}

harness::case "cace 1.01 % above signoff disagrees" {
    lassign [cace_agree::compare ron_n_ohm tt 101.01 100] line agrees
    harness::equal 0 $agrees
    harness::equal "ron_n_ohm at tt: cace 101.01, signoff 100, difference 1.01 %" $line
}

harness::case "cace 0.99 % below signoff agrees" {
    lassign [cace_agree::compare ron_p_ohm ss_cold 99.01 100] line agrees
    harness::equal 1 $agrees
    harness::equal "ron_p_ohm at ss_cold: cace 99.01, signoff 100, difference -0.99 %" $line
}

harness::case "cace 1.01 % below signoff disagrees" {
    lassign [cace_agree::compare ron_p_ohm ss_cold 98.99 100] line agrees
    harness::equal 0 $agrees
    harness::equal "ron_p_ohm at ss_cold: cace 98.99, signoff 100, difference -1.01 %" $line
}

harness::case "a negative signoff figure is judged by its magnitude" {
    lassign [cace_agree::compare pair_offset_mv tt -1.3337e-08 -1.321e-08] line agrees
    harness::equal 1 $agrees
    harness::equal 1 [string match "*difference -0.961 %" $line]
    lassign [cace_agree::compare pair_offset_mv tt -1.3075e-08 -1.321e-08] line agrees
    harness::equal 0 $agrees
    harness::equal 1 [string match "*difference 1.02 %" $line]
}

harness::case "a signoff figure of 0 is refused" {
    harness::refused {signoff's ron_n_ohm is 0 at tt} {cace_agree::compare ron_n_ohm tt 0 0.0}
}

harness::case "the failing figure is named among agreeing ones" {
    set cace {ron_n_ohm 36.0681 ron_p_ohm 38.5}
    set signoff {ron_n_ohm 36.068 ron_p_ohm 37.934}
    lassign [cace_agree::agree $variables tt $cace $signoff] lines failed
    harness::equal 2 [llength $lines]
    harness::equal ron_p_ohm $failed
}

# runs
harness::case "the schematic run at tt is found among other corners" {
    lassign [cace_agree::find_run [runs RUN_agree] $tt] run conditions
    harness::equal run_0 [file tail $run]
    harness::equal {36.0681 37.9338} [dict values [cace_agree::read_data \
        [cace_agree::data_path $run $conditions] $variables]]
}

harness::case "the schematic run at ss_cold is found" {
    lassign [cace_agree::find_run [runs RUN_agree] [cace_agree::corner $limits ss_cold]] run
    harness::equal run_2 [file tail $run]
}

harness::case "a corner that two runs match is refused" {
    harness::refused {2 schematic runs .* are at corner tt: run_0, run_1} {
        cace_agree::find_run [runs RUN_twice] $tt
    }
}

harness::case "a corner that no run matches is refused" {
    harness::refused {no schematic run .* is at corner ff_hot} {
        cace_agree::find_run [runs RUN_agree] [cace_agree::corner $limits ff_hot]
    }
}

harness::case "an extracted run is not taken for the schematic" {
    harness::refused {no schematic run .* is at corner tt} {
        cace_agree::find_run [runs RUN_extracted] $tt
    }
    set conditions [cace_agree::conditions [file join [runs RUN_agree] run_1 conditions.yaml]]
    harness::equal 0 [cace_agree::matches $conditions $tt]
    dict set conditions netlist schematic
    harness::equal 1 [cace_agree::matches $conditions $tt]
}

harness::case "a missing parameter folder is refused" {
    harness::refused {parameter folder .* is missing} {
        cace_agree::find_run [file join $cases runs RUN_agree parameters matching_typical] $tt
    }
}

harness::case "a missing conditions.yaml is refused" {
    harness::refused {conditions .*run_1/conditions.yaml is missing} {
        cace_agree::find_run [runs RUN_no_conditions] $tt
    }
}

harness::case "a missing .data file is refused" {
    lassign [cace_agree::find_run [runs RUN_no_data] $tt] run conditions
    harness::refused {data .*switch_0.data is missing} {
        cace_agree::read_data [cace_agree::data_path $run $conditions] $variables
    }
}

# data lines
harness::case "a data line with one number too few is refused" {
    harness::refused {holds 1 numbers for 2 variables} {
        cace_agree::read_data [file join $cases data short.data] $variables
    }
}

harness::case "a data line with one number too many is refused" {
    harness::refused {holds 3 numbers for 2 variables} {
        cace_agree::read_data [file join $cases data long.data] $variables
    }
}

harness::case "nan and inf in a data line are refused" {
    harness::refused {ron_p_ohm in .* is not a number: 'nan'} {
        cace_agree::read_data [file join $cases data nan.data] $variables
    }
    harness::refused {ron_p_ohm in .* is not a number: 'inf'} {
        cace_agree::read_data [file join $cases data inf.data] $variables
    }
}

harness::case "an empty figure is refused" {
    harness::refused {is not a number: ''} {cace_agree::compare ron_n_ohm tt "" 36.068}
}

# datasheet and figures
harness::case "the datasheet names the bench and its variables" {
    harness::equal {bench switch variables {ron_n_ohm ron_p_ohm}} \
        [cace_agree::datasheet $sheet switch_typical]
    harness::equal {bench matching variables {ratio_error_pct pair_offset_mv}} \
        [cace_agree::datasheet $sheet matching_typical]
}

harness::case "an unknown parameter and a missing datasheet are refused" {
    harness::refused {has no parameter switch; it has switch_typical, matching_typical} {
        cace_agree::datasheet $sheet switch
    }
    harness::refused {datasheet .* is missing} {
        cace_agree::datasheet [file join $cases nothing.yaml] switch_typical
    }
}

harness::case "a figure not among the variables is refused" {
    cace_agree::check_figures {ron_p_ohm} $variables
    harness::refused {figure ratio_error_pct is not among the variables} {
        cace_agree::check_figures {ron_n_ohm ratio_error_pct} $variables
    }
    harness::refused {CACE's data has no ratio_error_pct} {
        cace_agree::agree ratio_error_pct tt {ron_n_ohm 36.0681} {ratio_error_pct 0.52643}
    }
}

# signoff lines
harness::case "signoff's first line parses" {
    harness::equal {ron_n_ohm 36.068 ron_p_ohm 37.934} [cace_agree::signoff_figures \
        "switch tt: ron_n_ohm=36.068, ron_p_ohm=37.934" switch tt]
    harness::equal {ratio_error_pct 0.41258 pair_offset_mv 1.8967e-08} [cace_agree::signoff_figures \
        "matching ss_cold: ratio_error_pct=0.41258, pair_offset_mv=1.8967e-08" matching ss_cold]
}

harness::case "a figure missing from signoff's line is refused" {
    set signoff [cace_agree::signoff_figures "switch tt: ron_n_ohm=36.068" switch tt]
    harness::refused {signoff's line has no ron_p_ohm} {
        cace_agree::agree $variables tt {ron_n_ohm 36.0681 ron_p_ohm 37.9338} $signoff
    }
}

harness::case "a garbled signoff line is refused" {
    foreach line {
        "SIGNOFF ERROR: there is no corner nope; there are tt, ss_cold, ff_hot"
        "switch tt: ron_n_ohm=36.068 ron_p_ohm=37.934"
        "switch tt: ron_n_ohm=36.068, ron_n_ohm=37.934"
        "switch tt:"
        ""
    } {
        harness::refused {signoff's first line (does not parse|is for)} {
            cace_agree::signoff_figures $line switch tt
        }
    }
}

harness::case "a signoff line of another bench or corner is refused" {
    harness::refused {is for matching tt, not switch tt} {
        cace_agree::signoff_figures "matching tt: ratio_error_pct=0.52643" switch tt
    }
    harness::refused {is for switch ff_hot, not switch tt} {
        cace_agree::signoff_figures "switch ff_hot: ron_n_ohm=40.684" switch tt
    }
}

harness::case "a nan from signoff is refused" {
    harness::refused {signoff's ron_n_ohm is not a number: 'nan'} {
        cace_agree::agree ron_n_ohm tt {ron_n_ohm 36.0681} \
            [cace_agree::signoff_figures "switch tt: ron_n_ohm=nan" switch tt]
    }
}

# corners
harness::case "tt has nominal resistors and capacitors" {
    harness::equal {name tt process tt vdd 2.0 temp 27.0 res nom cap nom} $tt
}

harness::case "ss_cold is high and ff_hot is low" {
    harness::equal {name ss_cold process ss vdd 2.0 temp -40.0 res high cap high} \
        [cace_agree::corner $limits ss_cold]
    harness::equal {name ff_hot process ff vdd 2.0 temp 85.0 res low cap low} \
        [cace_agree::corner $limits ff_hot]
}

harness::case "an unknown corner is refused" {
    harness::refused {there is no corner sf_hot in .*; there are tt, ss_cold, ff_hot} {
        cace_agree::corner $limits sf_hot
    }
}

harness::case "a garbled corner line is refused" {
    harness::refused {garbled_corner.toml line 10 does not parse: vdd = 2.0 V} {
        cace_agree::corner [file join $cases garbled_corner.toml] tt
    }
    foreach {line pattern} {
        {temp = nan} {temp is not a number}
        {res = high} {res must be a quoted string}
        {params = {vddio = 3.0}} {does not parse}
        {process = "ss"} {process is given twice}
    } {
        set text "\[\[corner\]\]\nname = \"x\"\nprocess = \"tt\"\nvdd = 2.0\n$line\n"
        harness::refused $pattern {cace_agree::corners $text}
    }
    harness::refused {line 1: the corner has no temp} {
        cace_agree::corners "\[\[corner\]\]\nname = \"x\"\nprocess = \"tt\"\nvdd = 2.0\n\[\[spec\]\]\n"
    }
}

# command
harness::case "the command refuses a missing run folder" {
    lassign [run_script [file join $cases runs RUN_none] switch_typical tt ron_n_ohm] status output
    harness::equal 1 $status
    harness::equal 1 [regexp {run folder .*RUN_none is missing} $output]
}

harness::case "the command refuses two runs at tt before signoff runs" {
    lassign [run_script [file join $cases runs RUN_twice] switch_typical tt ron_n_ohm] status output
    harness::equal 1 $status
    harness::equal 1 [regexp {2 schematic runs .* are at corner tt} $output]
}

harness::case "the command without a figure prints its usage" {
    lassign [run_script [file join $cases runs RUN_agree] switch_typical tt] status output
    harness::equal 1 $status
    harness::equal 1 [string match usage:* $output]
}

# CACE's own typical run, in a runs folder of the suite's so that other
# CACE runs in build/cace/runs are left alone
harness::case "a fresh typical run agrees with signoff at tt" {
    set cace [file join $root build cace-venv bin cace]
    if {![file executable $cace]} {
        error "CACE is not installed at $cace"
    }
    if {[auto_execok signoff] eq ""} {
        error "signoff is not on PATH"
    }
    set folder [file join $root build test cace_agree]
    file delete -force $folder
    file mkdir $folder
    if {[catch {exec $cace cace/primitives.yaml -s schematic -p *_typical -j 2 --no-progress-bar \
            --run-path [file join $folder runs] >& [file join $folder cace.out]} message]} {
        error "CACE failed ($message), see [file join $folder cace.out]"
    }
    set run [glob -directory [file join $folder runs] -type d RUN_*]
    harness::equal 1 [llength $run]

    foreach {parameter figures} {
        switch_typical {ron_n_ohm ron_p_ohm}
        matching_typical {ratio_error_pct}
    } {
        lassign [run_script [lindex $run 0] $parameter tt {*}$figures] status output
        if {$status != 0} {
            error "$parameter: $output"
        }
        set lines [split $output \n]
        harness::equal [llength $figures] [llength $lines]
        foreach figure $figures line $lines {
            set number {-?[0-9.]+(e[+-]?[0-9]+)?}
            if {![regexp "^$figure at tt: cace $number, signoff $number, difference $number %\$" $line]} {
                error "line '$line' is not a comparison of $figure"
            }
        }
    }
}

exit [harness::finish]
