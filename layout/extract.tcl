# Magic script, run from the project root after layout/vco.tcl:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/extract.tcl
# Writes build/layout/vco_stage.spice with parasitic capacitance and no resistance, and
# build/layout/vco_stage_lvs.spice with devices only, for netgen. LAYOUT_DIR replaces build/layout.

set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build layout]
if {[info exists env(LAYOUT_DIR)]} {
    set folder [file normalize $env(LAYOUT_DIR)]
}

if {[catch {
    cd $folder
    if {![file exists vco_stage.mag]} {
        error "no vco_stage.mag in $folder; run layout/vco.tcl first"
    }
    load vco_stage
    cellname delete (UNNAMED)
    foreach old [glob -nocomplain *.ext vco_stage.spice vco_stage_lvs.spice] {
        file delete $old
    }
    extract do capacitance
    extract do coupling
    extract no resistance
    extract all
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o vco_stage.spice
    ext2spice lvs
    ext2spice -o vco_stage_lvs.spice
    foreach written {vco_stage.spice vco_stage_lvs.spice} {
        if {![file exists $written]} {
            error "ext2spice wrote no $written"
        }
    }
} message]} {
    puts stderr "layout/extract.tcl: $message"
    exit 1
}
quit -noprompt
