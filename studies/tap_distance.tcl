# Magic's full DRC of tap-row transistors drawn past the generator's limit,
# to find where LU.2 starts to fire. Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc studies/tap_distance.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path $root

if {[catch {
    package require arotile
    set output [file join $root build study tap_distance]
    file delete -force $output
    arotile::set_output $output
    drc style drc(full)
    drc on

    puts "width_um distance_um lu_errors"
    foreach width {13.42 13.6 13.7 13.75 13.8 14.0} {
        set nm [arotile::nm $width]
        set cell [string map {. p} "tap_w$width"]
        arotile::begin_cell $cell
        arotile::mos_draw [dict get $arotile::mos_kinds::layers nfet_g5v0d10v5] $nm 500 1 0
        select top cell
        drc check
        drc catchup
        set errors 0
        foreach {why boxes} [drc listall why] {
            if {[string match "*LU.2*" $why]} {
                incr errors [llength $boxes]
            }
        }
        puts [format "%s %s %d" $width [arotile::size [arotile::mos_tap_distance $nm 500 1 0]] $errors]
    }
} message]} {
    puts stderr "studies/tap_distance.tcl: $message"
    exit 1
}
exit 0
