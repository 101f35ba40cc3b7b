set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root tests harness.tcl]
source [file join $root studies native_leakage.tcl]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# the tail of a tt log of the study
set good [read_text [file join $root tests cases native_leakage_tt.txt]]

# reading the log
harness::case reads_every_figure {
    set values [study::read_log $good]
    harness::equal [lsort $study::figures] [lsort [dict keys $values]]
    harness::near 0.6356711 [dict get $values w10_vds1_ua_per_um] 1e-7
}
harness::case missing_figure {
    regsub {mb2_w16_locked_ua = [^\n]*\n} $good {} text
    harness::refused {no mb2_w16_locked_ua in the log} {study::read_log $text}
}
harness::case garbled_figure {
    regsub {(smallest_vds2_na = )[^\n]*} $good {\1nan(0x1)} text
    harness::refused {smallest_vds2_na reads 'nan\(0x1\)'} {study::read_log $text}
}
harness::case figure_twice {
    set text "$good\nvs_standby_v = 0.3\n"
    harness::refused {vs_standby_v is printed twice} {study::read_log $text}
}
harness::case ngspice_error {
    set text "Error: no such vector vd16\n$good"
    harness::refused {ngspice reported} {study::read_log $text}
}
harness::case empty_log {
    harness::refused {no w10_vds1_ua_per_um} {study::read_log ""}
}
harness::case unknown_corner {
    harness::refused {unknown corner nocorner} {study::run nocorner}
}
harness::case no_pdk_root {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
    set code [catch {harness::refused {PDK_ROOT is not set} {study::run tt}} message]
    set env(PDK_ROOT) $saved
    if {$code} {
        error $message
    }
}
harness::case no_ngspice {
    set saved $env(PATH)
    set env(PATH) [file join build study empty]
    # auto_execok caches what it found, in either direction
    auto_reset
    set code [catch {harness::refused {ngspice is not on PATH} {study::run tt}} message]
    set env(PATH) $saved
    auto_reset
    if {$code} {
        error $message
    }
}

# the native row of the device table, 0.64 uA/um at tt, from a second
# simulation; a factor of 2 or a wrong sign falls outside
harness::case device_table_at_tt {
    set values [study::run tt]
    harness::near 0.64 [dict get $values w10_vds1_ua_per_um] 0.1
    harness::near 5.1 [dict get $values mb2_w16_standby_ua] 1.0
}

exit [harness::finish]
