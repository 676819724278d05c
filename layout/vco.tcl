# Magic script, run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vco.tcl
# Writes build/layout/vco_stage.mag and its device cells. LAYOUT_SCHEMATIC and LAYOUT_DIR
# replace analog/vco.spice and build/layout.

set root [file normalize [file join [file dirname [info script]] ..]]
set schematic [file join $root analog vco.spice]
set folder [file join $root build layout]
if {[info exists env(LAYOUT_SCHEMATIC)]} {
    set schematic [file normalize $env(LAYOUT_SCHEMATIC)]
}
if {[info exists env(LAYOUT_DIR)]} {
    set folder [file normalize $env(LAYOUT_DIR)]
}

# netlist

proc read_subckt {path name} {
    if {[catch {open $path} stream]} {
        error "cannot read $path: $stream"
    }
    set text [read $stream]
    close $stream
    set joined [regsub -all {\n\+} $text " "]
    set inside 0
    set lines {}
    foreach line [split $joined \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$name\\s" $line]} {
            set inside 1
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            return $lines
        } elseif {$inside && $line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    error "$path holds no complete subcircuit $name"
}

proc number {text what} {
    if {![string is double -strict $text] || $text <= 0} {
        error "$what is $text, not a positive number"
    }
    return $text
}

# every device of one stage, by role, with its model and sizes from the schematic
proc stage_devices {lines stage} {
    set roles [dict create sp XMsp$stage ip XMip$stage in XMin$stage sn XMsn$stage \
                   kp XMkp$stage kn XMkn$stage tp XMtp$stage tn XMtn$stage ch XCh$stage]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set roles sw$bit XMsw${stage}_$bit
        dict set roles cb$bit XCb${stage}_$bit
        if {$bit > 0} {
            dict set roles pl$bit XMpl${stage}_$bit
        }
    }
    set devices [dict create]
    dict for {role name} $roles {
        set found {}
        foreach line $lines {
            if {[string equal -nocase [lindex $line 0] $name]} {
                lappend found $line
            }
        }
        if {[llength $found] != 1} {
            error "the schematic holds [llength $found] lines for $name, not one"
        }
        set words [lindex $found 0]
        set model [lsearch -inline -glob $words sky130_fd_pr__*]
        if {$model eq ""} {
            error "$name names no sky130_fd_pr model"
        }
        set values [dict create]
        foreach word $words {
            if {[regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            }
        }
        foreach key {w l} {
            if {![dict exists $values $key]} {
                error "$name gives no $key"
            }
        }
        set device [dict create name $name model $model \
                        w [number [dict get $values w] "$name w"] \
                        l [number [dict get $values l] "$name l"] m 1]
        if {[dict exists $values m]} {
            dict set device m [number [dict get $values m] "$name m"]
        }
        if {[string match *cap_mim* $model]} {
            if {![string is integer [dict get $device m]]} {
                error "$name m is [dict get $device m], not a whole number"
            }
        } else {
            if {![dict exists $values nf]} {
                error "$name gives no nf"
            }
            set fingers [number [dict get $values nf] "$name nf"]
            if {![string is integer $fingers]} {
                error "$name nf is $fingers, not a whole number"
            }
            # the generator takes the width of one finger
            dict set device nf $fingers
            dict set device finger [expr {[dict get $device w] / $fingers}]
            if {[dict get $device m] != 1} {
                error "$name has m=[dict get $device m]; the stage layout draws m=1 only"
            }
        }
        dict set devices $role $device
    }
    return $devices
}

# drawing primitives, in microns

proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc setbox {x1 y1 x2 y2} {
    set left [grid [expr {min($x1, $x2)}]]
    set right [grid [expr {max($x1, $x2)}]]
    set bottom [grid [expr {min($y1, $y2)}]]
    set top [grid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# straight wire of the given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Both metals of via1 are kept 0.26 um wide and stretched along y, so that vias can sit on
# neighbouring strips of a 0.15 um device (0.44 um apart) at the same height.
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    setbox [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc via3 {x y} {
    setbox [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

proc stack {x y top} {
    via1 $x $y
    if {$top >= 3} {
        via2 $x $y
    }
}

# label a stage net by its role, as a port where the role has a port index
proc name_net {role layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label [dict get $::stage_names $role] c $layer
    if {[dict exists $::stage_ports $role]} {
        port make [dict get $::stage_ports $role]
    }
}

proc nudge {instance dx dy} {
    select cell $instance
    set dx [grid $dx]
    set dy [grid $dy]
    if {$dx >= 0} { move e ${dx}um } else { move w [expr {-$dx}]um }
    if {$dy >= 0} { move n ${dy}um } else { move s [expr {-$dy}]um }
    select clear
}

# device cells

# rectangles of the given layers in a device cell, in microns about its origin
proc cell_rects {def layers} {
    if {![info exists ::cell_text($def)]} {
        writeall force $def
        set stream [open $def.mag]
        set ::cell_text($def) [read $stream]
        close $stream
    }
    set text $::cell_text($def)
    set layer ""
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} {
            continue
        }
        if {[lsearch $layers $layer] >= 0 &&
            [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            lappend found [list [magic::i2u $x1] [magic::i2u $y1] [magic::i2u $x2] [magic::i2u $y2]]
        }
    }
    return $found
}

proc overlaps {a b {margin 0.0}} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 + $margin && $bx1 <= $ax2 + $margin &&
                  $ay1 <= $by2 + $margin && $by1 <= $ay2 + $margin}]
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc shift {r dx dy} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# metal1 over each contact of the given layer, from the metal1 and li via pieces touching it
proc metal_over {contacts metal} {
    set pieces {}
    foreach contact $contacts {
        set touching {}
        foreach r $metal {
            if {[overlaps $r $contact 0.0]} {
                lappend touching $r
            }
        }
        lappend pieces [bounds [concat [list $contact] $touching]]
    }
    return [lsort -real -index 0 $pieces]
}

# Place a MOS device with the left edge of its fixed box at x and its bottom (or top) at y.
# Returns its strips, gate pads and box, all in microns in the edit cell.
proc place_mos {instance device x y anchor options} {
    set model [dict get $device model]
    set kind [expr {[string match *pfet* $model] ? "p" : "n"}]
    box values 0 0 0 0
    magic::gencell sky130::$model $instance w [dict get $device finger] l [dict get $device l] \
        nf [dict get $device nf] {*}$options
    set def [instance list celldef $instance]
    lassign [cellname list property $def FIXED_BBOX] bx1 by1 bx2 by2
    set fixed [list [magic::i2u $bx1] [magic::i2u $by1] [magic::i2u $bx2] [magic::i2u $by2]]
    lassign $fixed fx1 fy1 fx2 fy2
    set ox [expr {$x - $fx1}]
    set oy [expr {$anchor eq "top" ? $y - $fy2 : $y - $fy1}]
    nudge $instance [expr {$ox + $fx1}] [expr {$oy + $fy1}]

    set metal [cell_rects $def {metal1 viali}]
    set strips {}
    foreach r [metal_over [cell_rects $def {ndiffc pdiffc}] $metal] {
        lappend strips [shift $r $ox $oy]
    }
    set top {}
    set bottom {}
    foreach r [metal_over [cell_rects $def polycont] $metal] {
        if {[lindex $r 1] > 0} {
            lappend top [shift $r $ox $oy]
        } else {
            lappend bottom [shift $r $ox $oy]
        }
    }
    set well {}
    foreach r [cell_rects $def {nwell pwell}] {
        lappend well [shift $r $ox $oy]
    }
    return [dict create kind $kind strips $strips top $top bottom $bottom \
                box [shift $fixed $ox $oy] well [bounds $well] center $ox]
}

proc strip {device index} {
    set strips [dict get $device strips]
    if {$index < 0} {
        set index [expr {[llength $strips] + $index}]
    }
    if {$index < 0 || $index >= [llength $strips]} {
        error "device has [llength $strips] strips, no strip $index"
    }
    return [lindex $strips $index]
}

proc mid {r axis} {
    lassign $r x1 y1 x2 y2
    return [expr {$axis eq "x" ? ($x1 + $x2) / 2.0 : ($y1 + $y2) / 2.0}]
}

proc left {r} { return [lindex $r 0] }
proc bottom {r} { return [lindex $r 1] }
proc right {r} { return [lindex $r 2] }
proc top {r} { return [lindex $r 3] }

# metal1 bar over a row of gate pads, stretched to reach x values in extra
proc gate_bar {pads {extra {}}} {
    if {[llength $pads] == 0} {
        return {}
    }
    lassign [bounds $pads] x1 y1 x2 y2
    foreach x $extra {
        set x1 [expr {min($x1, $x - 0.115)}]
        set x2 [expr {max($x2, $x + 0.115)}]
    }
    rect m1 $x1 $y1 $x2 $y2
    return [list $x1 $y1 $x2 $y2]
}

# via1 on the chosen strips at height y and a metal2 bar through them and the x values in extra
proc strap {device indices y {extra {}}} {
    set xs $extra
    foreach index $indices {
        set r [strip $device $index]
        if {$y < [bottom $r] + 0.18 || $y > [top $r] - 0.18} {
            error "strap at $y misses strip $index ([bottom $r] to [top $r])"
        }
        via1 [mid $r x] $y
        lappend xs [mid $r x]
    }
    set xs [lsort -real $xs]
    wire m2 0.26 [lindex $xs 0] $y [lindex $xs end] $y
    return [list [lindex $xs 0] [lindex $xs end]]
}

proc strips_of {device parity} {
    set found {}
    for {set i $parity} {$i < [llength [dict get $device strips]]} {incr i 2} {
        lappend found $i
    }
    return $found
}

# strip extended in metal1 to a rail at height y
proc to_rail {device index y} {
    set r [strip $device $index]
    if {$y > [top $r]} {
        rect m1 [left $r] [bottom $r] [right $r] $y
    } else {
        rect m1 [left $r] $y [right $r] [top $r]
    }
}

# a strip can run down past the bottom gate pads only if none lies within metal1 spacing
proc clear_below {device index} {
    set r [strip $device $index]
    foreach pad [dict get $device bottom] {
        if {[left $pad] < [right $r] + 0.14 && [right $pad] > [left $r] - 0.14} {
            return 0
        }
    }
    return 1
}

# MIM unit cells

proc place_cap {instance device x y} {
    box values 0 0 0 0
    magic::gencell sky130::[dict get $device model] $instance w [dict get $device w] \
        l [dict get $device l]
    set def [instance list celldef $instance]
    set plate [bounds [cell_rects $def metal3]]
    set top [bounds [cell_rects $def mimcapcontact]]
    set dielectric [bounds [cell_rects $def mimcap]]
    set tab [bounds [cell_rects $def via3]]
    # the cell origin goes to the plate centre
    set ox [expr {$x - [mid $plate x]}]
    set oy [expr {$y - [mid $plate y]}]
    lassign [cellname list property $def FIXED_BBOX] bx1 by1
    nudge $instance [expr {$ox + [magic::i2u $bx1]}] [expr {$oy + [magic::i2u $by1]}]
    return [dict create plate [shift $plate $ox $oy] top [shift $top $ox $oy] \
                dielectric [shift $dielectric $ox $oy] tab [shift $tab $ox $oy]]
}

proc unit_size {device} {
    box values 0 0 0 0
    set def [magic::gencell_makecell sky130::[dict get $device model] w [dict get $device w] \
                 l [dict get $device l]]
    lappend ::probes $def
    set plate [bounds [cell_rects $def metal3]]
    set top [bounds [cell_rects $def mimcapcontact]]
    return [list [expr {[right $plate] - [left $plate]}] [expr {[top $plate] - [bottom $plate]}] \
                [expr {[left $top] - [mid $plate x]}]]
}

# band slots: tie above switch for each bit, left to right from bit 4, each no further left
# than its floor
proc place_slots {devices placed floors y_vdd y_vss gap p_options n_options suffix} {
    set right_p [right [dict get $placed kp box]]
    set right_n [right [dict get $placed kn box]]
    foreach bit {4 3 2 1 0} {
        set start [expr {max([dict get $floors $bit], $right_p, $right_n)}]
        foreach edge [list $right_p $right_n] {
            if {$start > $edge + 0.001 && $start < $edge + $gap} {
                set start [expr {$edge + $gap}]
            }
        }
        if {$bit > 0} {
            dict set placed pl$bit [place_mos xpl$bit$suffix [dict get $devices pl$bit] $start $y_vdd top $p_options]
            set right_p [right [dict get $placed pl$bit box]]
        }
        dict set placed sw$bit [place_mos xsw$bit$suffix [dict get $devices sw$bit] $start $y_vss bottom $n_options]
        set right_n [right [dict get $placed sw$bit box]]
    }
    return $placed
}

# Draw one stage with the lower left corner of its rails at (x0, y0). nets maps the stage's
# own names (vdd vss in out pctl nctl en en_b band0..band4 tap sp sn b0..b4) to the names
# written on the layout; ports gives the port index of each name made a port, or is empty.
# a device cell made only to read its extent, deleted once the stage is drawn
proc probe_cell {devices role options} {
    set probe [magic::gencell_makecell sky130::[dict get $devices $role model] \
                   w [dict get $devices $role finger] l [dict get $devices $role l] \
                   nf [dict get $devices $role nf] {*}$options]
    lappend ::probes $probe
    return $probe
}

proc draw_stage {devices x0 y0 nets ports suffix} {
    set ::stage_names $nets
    set ::stage_ports $ports
    set gap 0.8
    # Ring contacts stop short of the corners, because abutting rings otherwise put two rows
    # of contacts 0.17 um apart where they overlap.
    set p_options {topc 0 botc 1 viagt 70}
    set n_options {topc 1 botc 0 viagb 70}
    set tie_sources {}

    # bottom row, first pass for the row spacing
    set placed [dict create]
    set y_vss $y0
    dict set placed sn [place_mos xsn$suffix [dict get $devices sn] $x0 $y_vss bottom $n_options]
    set x [right [dict get $placed sn box]]
    dict set placed in [place_mos xin$suffix [dict get $devices in] $x $y_vss bottom $n_options]

    # the top row hangs from the vdd rail, just clear of the bottom row's wells
    set tallest 0.0
    foreach role {sp ip tp kp pl1 pl2 pl3 pl4} {
        set probe [probe_cell $devices $role $p_options]
        lassign [cellname list property $probe FIXED_BBOX] bx1 by1 bx2 by2
        set well [bounds [cell_rects $probe nwell]]
        set reach [expr {[magic::i2u $by2] - [bottom $well]}]
        set tallest [expr {max($tallest, $reach)}]
    }
    set highest 0.0
    foreach role {sn in} {
        set highest [expr {max($highest, [top [dict get $placed $role well]])}]
    }
    foreach role {tn kn sw0 sw1 sw2 sw3 sw4} {
        set probe [probe_cell $devices $role $n_options]
        lassign [cellname list property $probe FIXED_BBOX] bx1 by1 bx2 by2
        set well [bounds [cell_rects $probe pwell]]
        set reach [expr {[top $well] - [magic::i2u $by1]}]
        set highest [expr {max($highest, $y_vss + $reach)}]
    }
    set y_vdd [grid [expr {$highest + $tallest}]]

    # top row
    dict set placed sp [place_mos xsp$suffix [dict get $devices sp] $x0 $y_vdd top $p_options]
    set x [right [dict get $placed sp box]]
    dict set placed ip [place_mos xip$suffix [dict get $devices ip] $x $y_vdd top $p_options]
    set x [right [dict get $placed ip box]]
    dict set placed tp [place_mos xtp$suffix [dict get $devices tp] $x $y_vdd top $p_options]
    set x [right [dict get $placed tp box]]
    dict set placed kp [place_mos xkp$suffix [dict get $devices kp] $x $y_vdd top $p_options]

    # tap and parking nfets under their pfets: the tap drains and the parking drains line up
    set probe [place_mos xtn$suffix [dict get $devices tn] 0 $y_vss bottom $n_options]
    set offset [expr {[mid [strip [dict get $placed tp] 1] x] - [mid [strip $probe 1] x]}]
    select cell xtn$suffix
    delete
    dict set placed tn [place_mos xtn$suffix [dict get $devices tn] [expr {[left [dict get $probe box]] + $offset}] $y_vss bottom $n_options]
    set probe [place_mos xkn$suffix [dict get $devices kn] 0 $y_vss bottom $n_options]
    set offset [expr {[mid [strip [dict get $placed kp] 0] x] - [mid [strip $probe 0] x]}]
    select cell xkn$suffix
    delete
    dict set placed kn [place_mos xkn$suffix [dict get $devices kn] [expr {[left [dict get $probe box]] + $offset}] $y_vss bottom $n_options]
    foreach {a b} {in tn tn kn} {
        set space [expr {[left [dict get $placed $b box]] - [right [dict get $placed $a box]]}]
        if {abs($space) > 0.001 && $space < $gap} {
            error "x$a and x$b are [format %.3f $space] um apart; they must abut or leave $gap um"
        }
    }

    # capacitor bank geometry
    lassign [unit_size [dict get $devices cb0]] unit_w unit_h contact_left
    set pitch_x [expr {$unit_w + 1.2}]
    set pitch_y [expr {$unit_h + 1.2}]
    set rows 2
    foreach bit {0 1 2 3 4} {
        set units($bit) [dict get $devices cb$bit m]
    }
    if {$units(0) != 1 || [dict get $devices ch m] != 1} {
        error "the half step is drawn for one unit in XCb0 and one in XCh"
    }
    set column 0
    foreach bit {4 3 2 1 0} {
        set count [expr {$bit == 0 ? 2 : $units($bit)}]
        set first($bit) $column
        set cells($bit) {}
        for {set i 0} {$i < $count} {incr i} {
            lappend cells($bit) [list [expr {$column + $i / $rows}] [expr {$i % $rows}]]
        }
        set column [expr {$column + ($count + $rows - 1) / $rows}]
        set last($bit) $column
    }
    set columns $column
    set bank_width [expr {$columns * $pitch_x - 1.2}]

    # band slots, packed after the inverter rows
    set floors [dict create 4 -1e9 3 -1e9 2 -1e9 1 -1e9 0 -1e9]
    set placed [place_slots $devices $placed $floors $y_vdd $y_vss $gap $p_options $n_options $suffix]
    set slots_end $x0
    foreach role {pl4 pl3 pl2 pl1 sw4 sw3 sw2 sw1 sw0} {
        set slots_end [expr {max($slots_end, [right [dict get $placed $role box]])}]
    }

    # The bank ends over the last slot when the rows are the wider, to keep the plate lines
    # short. Otherwise it starts at the rails and every slot moves under its own capacitors.
    if {$slots_end - $x0 >= $bank_width} {
        set bank_x0 [grid [expr {$slots_end - $bank_width}]]
    } else {
        set bank_x0 $x0
    }
    foreach bit {4 3 2 1 0} {
        set span($bit) [list [expr {$bank_x0 + $first($bit) * $pitch_x}] [expr {$bank_x0 + $last($bit) * $pitch_x - 1.2}]]
    }
    if {$bank_x0 == $x0} {
        foreach role {pl4 pl3 pl2 pl1 sw4 sw3 sw2 sw1 sw0} {
            select cell x$role$suffix
            delete
        }
        foreach bit {4 3 2 1 0} {
            dict set floors $bit [lindex $span($bit) 0]
        }
        set placed [place_slots $devices $placed $floors $y_vdd $y_vss $gap $p_options $n_options $suffix]
    }

    # A tie right of its capacitors reaches them over a metal3 track above the vdd rail, as does
    # b0 from the half step. A run sits above every earlier run it overlaps, and the bank order
    # matches the slot order, so no two plate lines cross.
    set runs {}
    foreach bit {4 3 2 1} {
        set x_line [mid [strip [dict get $placed pl$bit] 0] x]
        lassign $span($bit) s1 s2
        if {$x_line < $s1 + 0.2} {
            error "the bit $bit tie lies left of its capacitors"
        }
        if {$x_line > $s2 - 0.2} {
            lappend runs $bit [list [expr {$s2 - 0.4}] [expr {$x_line + 0.2}]]
        }
    }
    set x_drop [expr {$bank_x0 + $first(0) * $pitch_x + $unit_w / 2.0 + $contact_left + 0.7}]
    set x_line [mid [strip [dict get $placed sw0] 0] x]
    lappend runs 0 [list [expr {min($x_drop, $x_line) - 0.21}] [expr {max($x_drop, $x_line) + 0.21}]]
    set levels 0
    set earlier {}
    foreach {bit run} $runs {
        set level 0
        foreach {other span_other} $earlier {
            if {[lindex $run 0] < [lindex $span_other 1] + 0.3 && [lindex $run 1] > [lindex $span_other 0] - 0.3} {
                set level [expr {max($level, $track($other) + 1)}]
            }
        }
        set track($bit) $level
        set levels [expr {max($levels, $level + 1)}]
        lappend earlier $bit $run
    }
    # unrelated metal3 must keep 1.34 um from the bank's dielectric
    set y_track0 [grid [expr {$y_vdd + 0.1}]]
    set y_bank [grid [expr {$y_track0 + ($levels - 1) * 0.8 + 1.35}]]

    # top row wells closer than their spacing are joined
    set row {}
    foreach role [dict keys $placed] {
        if {[dict get $placed $role kind] eq "p"} {
            lappend row [dict get $placed $role well]
        }
    }
    set row [lsort -real -index 0 $row]
    for {set i 1} {$i < [llength $row]} {incr i} {
        set a [lindex $row [expr {$i - 1}]]
        set b [lindex $row $i]
        set space [expr {[left $b] - [right $a]}]
        if {$space > 0.001 && $space < 1.27} {
            rect nwell [right $a] [expr {max([bottom $a], [bottom $b])}] [left $b] [expr {min([top $a], [top $b])}]
        }
    }

    # The half step's ground line drops right of every plate line, since tracks cross below the bank.
    set x_ground [expr {$bank_x0 + $first(0) * $pitch_x + $unit_w - 0.5}]
    foreach role {pl4 pl3 pl2 pl1 sw0} {
        set x_ground [expr {max($x_ground, [mid [strip [dict get $placed $role] 0] x] + 0.75)}]
    }

    # rails
    set x_end [expr {max($bank_x0 + $bank_width, $x_ground + 0.35)}]
    foreach role [dict keys $placed] {
        set x_end [expr {max($x_end, [right [dict get $placed $role box]] + 0.2)}]
    }
    wire m1 0.3 $x0 $y_vdd $x_end $y_vdd
    wire m1 0.3 $x0 $y_vss $x_end $y_vss
    name_net vdd m1 $x0 [expr {$y_vdd - 0.15}] [expr {$x0 + 1.0}] [expr {$y_vdd + 0.15}]
    name_net vss m1 $x0 [expr {$y_vss - 0.15}] [expr {$x0 + 1.0}] [expr {$y_vss + 0.15}]

    set sp [dict get $placed sp]
    set ip [dict get $placed ip]
    set in [dict get $placed in]
    set sn [dict get $placed sn]
    set tp [dict get $placed tp]
    set tn [dict get $placed tn]
    set kp [dict get $placed kp]
    set kn [dict get $placed kn]

    # heights: top strips end together, as do bottom strips of the untied bottom row
    set y_ptop [top [strip $ip 0]]
    set y_out [expr {$y_ptop - 0.21}]
    set y_sp [expr {$y_out - 0.52}]
    set y_tie [expr {$y_out - 0.5}]
    set y_nbot [bottom [strip $sn 0]]
    set y_sn [expr {$y_nbot + 0.21}]
    set y_gap [expr {([top [dict get $in box]] + [bottom [dict get $ip box]]) / 2.0}]

    # supply strips
    foreach index [strips_of $sp 0] { to_rail $sp $index $y_vdd }
    foreach index [strips_of $sn 0] { to_rail $sn $index $y_vss }
    to_rail $tp 0 $y_vdd
    to_rail $kp 1 $y_vdd
    to_rail $tn 0 $y_vss
    to_rail $kn 1 $y_vss

    # starving pair and inverter
    set bar [gate_bar [dict get $sp bottom]]
    name_net pctl m1 {*}$bar
    set bar [gate_bar [dict get $sn top]]
    name_net nctl m1 {*}$bar
    set x_in [mid [lindex [dict get $in top] 0] x]
    set upper [gate_bar [dict get $ip bottom] [list $x_in]]
    set lower [gate_bar [dict get $in top]]
    wire m1 0.23 $x_in [mid $lower y] $x_in [mid $upper y]
    name_net in m1 [expr {$x_in - 0.115}] [mid $lower y] [expr {$x_in + 0.115}] [mid $upper y]

    set x_spine [mid [strip $in 1] x]
    set x_park [mid [strip $kp 0] x]
    set ends [strap $sp [strips_of $sp 1] $y_sp]
    strap $ip [strips_of $ip 0] $y_sp [list [lindex $ends 0]]
    name_net sp m2 [lindex $ends 0] [expr {$y_sp - 0.13}] [expr {[lindex $ends 0] + 0.3}] [expr {$y_sp + 0.13}]
    set ends [strap $sn [strips_of $sn 1] $y_sn]
    strap $in [strips_of $in 0] $y_sn [list [lindex $ends 0]]
    name_net sn m2 [lindex $ends 0] [expr {$y_sn - 0.13}] [expr {[lindex $ends 0] + 0.3}] [expr {$y_sn + 0.13}]

    # output: top row bar, spine to the bottom inverter drain, parking drains
    strap $ip [strips_of $ip 1] $y_out [list $x_spine]
    strap $kp 0 $y_out [list [mid [strip $ip 1] x]]
    name_net out m2 [expr {$x_park - 0.5}] [expr {$y_out - 0.13}] $x_park [expr {$y_out + 0.13}] 
    set y_inout [expr {[top [strip $in 1]] - 0.4}]
    strap $in [strips_of $in 1] $y_inout
    stack $x_spine $y_inout 3
    via2 $x_spine $y_out
    wire m3 0.3 $x_spine $y_inout $x_spine $y_out
    set y_kn [expr {[mid [strip $kn 0] y]}]
    via1 $x_park $y_kn
    wire m2 0.26 $x_park $y_kn $x_park $y_out

    # tap inverter: gates on the output through the gap, drains to the tap
    set pad_p [lindex [dict get $tp bottom] 0]
    set pad_n [lindex [dict get $tn top] 0]
    set x_gate [expr {(max([left $pad_p], [left $pad_n]) + min([right $pad_p], [right $pad_n])) / 2.0}]
    if {min([right $pad_p], [right $pad_n]) - max([left $pad_p], [left $pad_n]) < 0.14} {
        error "the tap gate pads do not line up"
    }
    wire m1 0.14 $x_gate [mid $pad_n y] $x_gate [mid $pad_p y]
    set x_gvia [expr {[left [strip $tp 0]] - 0.05}]
    wire m1 0.26 $x_gvia $y_gap $x_gate $y_gap
    via1 $x_gvia $y_gap
    wire m2 0.26 $x_gvia $y_gap $x_spine $y_gap
    via2 $x_spine $y_gap
    set x_tap [mid [strip $tp 1] x]
    set y_tapp [expr {[bottom [strip $tp 1]] + 0.25}]
    if {$y_tapp > $y_out - 0.5} {
        error "the tap pfet is too short for its drain via"
    }
    set y_tapn [mid [strip $tn 1] y]
    via1 $x_tap $y_tapp
    via1 [mid [strip $tn 1] x] $y_tapn
    wire m2 0.26 $x_tap $y_tapp $x_tap $y_tapn
    name_net tap m2 [expr {$x_tap - 0.13}] $y_tapn [expr {$x_tap + 0.13}] $y_tapp

    # parking gates
    set pad [lindex [dict get $kp bottom] 0]
    rect m1 [left $pad] [expr {[bottom $pad] - 0.4}] [right $pad] [top $pad]
    name_net en m1 [left $pad] [expr {[bottom $pad] - 0.4}] [right $pad] [top $pad]
    set pad [lindex [dict get $kn top] 0]
    rect m1 [left $pad] [bottom $pad] [right $pad] [expr {[top $pad] + 0.4}]
    name_net en_b m1 [left $pad] [bottom $pad] [right $pad] [expr {[top $pad] + 0.4}]

    # capacitor units: every top plate on the output except the half step's, which is b0
    set out_x {}
    for {set c 0} {$c < $columns} {incr c} {
        lappend out_x [expr {$bank_x0 + $c * $pitch_x + $unit_w / 2.0 - 0.85}]
    }
    set y_unit0 [expr {$y_bank + $unit_h / 2.0}]
    set y_bus [expr {$y_bank + ($rows - 1) * $pitch_y + $unit_h + 0.55}]
    set lowest {}
    foreach bit {4 3 2 1 0} {
        set index 0
        foreach cell $cells($bit) {
            lassign $cell c r
            set cx [expr {$bank_x0 + $c * $pitch_x + $unit_w / 2.0}]
            set cy [expr {$y_unit0 + $r * $pitch_y}]
            set role [expr {$bit == 0 && $index == 0 ? "ch" : "cb$bit"}]
            set unit [place_cap xc${bit}_$index$suffix [dict get $devices $role] $cx $cy]
            set placed_units($bit,$index) $unit
            if {$role ne "ch" && (![dict exists $lowest $c] || $r < [dict get $lowest $c])} {
                dict set lowest $c $r
            }
            incr index
        }
    }
    set stubs {}
    dict for {c r} $lowest {
        set sx [lindex $out_x $c]
        wire m4 0.7 $sx [expr {$y_unit0 + $r * $pitch_y}] $sx $y_bus
        lappend stubs $sx
    }
    rect m4 [expr {[tcl::mathfunc::min {*}$stubs] - 0.35}] [expr {$y_bus - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$stubs] + 0.35}] [expr {$y_bus + 0.25}]

    # the output reaches the bank up the bottom-row strap nearest the inverter
    set sx {}
    dict for {c r} $lowest {
        set x [lindex $out_x $c]
        if {$r == 0 && ($sx eq "" || abs($x - $x_spine) < abs($sx - $x_spine))} {
            set sx $x
        }
    }
    if {$sx eq ""} {
        error "no capacitor on the output sits in the bottom row of the bank"
    }
    wire m4 0.7 $sx $y_out $sx $y_unit0
    via3 $sx $y_out
    wire m3 0.42 $sx $y_out $x_spine $y_out

    # bottom plates: one metal3 piece for each bit
    foreach bit {4 3 2 1} {
        set per_column [dict create]
        foreach cell $cells($bit) {
            lassign $cell c r
            dict lappend per_column $c $r
        }
        set previous {}
        dict for {c rs} $per_column {
            set y1 [expr {$y_bank + [tcl::mathfunc::min {*}$rs] * $pitch_y}]
            set y2 [expr {$y_bank + [tcl::mathfunc::max {*}$rs] * $pitch_y + $unit_h}]
            set x1 [expr {$bank_x0 + $c * $pitch_x}]
            rect m3 $x1 $y1 [expr {$x1 + $unit_w}] $y2
            if {$previous ne ""} {
                lassign $previous py1 py2
                set b1 [expr {max($y1, $py1)}]
                set b2 [expr {min($y2, $py2)}]
                if {$b2 <= $b1} {
                    error "bit $bit capacitors do not form one piece"
                }
                rect m3 [expr {$x1 - 1.2}] $b1 $x1 $b2
            }
            set previous [list $y1 $y2]
        }
    }

    # band slots: plate lines down to the tie and switch drains
    foreach bit {4 3 2 1} {
        set tie [dict get $placed pl$bit]
        set switch [dict get $placed sw$bit]
        set x_line [mid [strip $tie 0] x]
        # tie: drain on the plate, source on the output line
        stack $x_line [mid [strip $tie 0] y] 3
        set x_source [mid [strip $tie 1] x]
        via1 $x_source $y_out
        wire m2 0.26 $x_source $y_out $x_source $y_tie
        lappend tie_sources $x_source
        # switch
        set fingers [dict get $devices sw$bit nf]
        if {$fingers == 1} {
            if {abs([mid [strip $switch 0] x] - $x_line) > 0.001} {
                error "the bit $bit switch drain does not line up with its tie"
            }
            set y_drain [mid [strip $switch 0] y]
            stack $x_line $y_drain 3
            to_rail $switch 1 $y_vss
            set upper [gate_bar [dict get $switch top] [list [mid [lindex [dict get $tie bottom] 0] x]]]
        } else {
            set first_strip [strip $switch 0]
            set y_source [expr {[bottom $first_strip] + 0.25}]
            set y_drain [expr {[top $first_strip] - 0.25}]
            strap $switch [strips_of $switch 1] $y_drain [list $x_line]
            via2 $x_line $y_drain
            set sources [strips_of $switch 0]
            strap $switch $sources $y_source
            set down 0
            foreach index $sources {
                if {[clear_below $switch $index]} {
                    to_rail $switch $index $y_vss
                    set down 1
                }
            }
            if {!$down} {
                error "no source strip of the bit $bit switch can reach the ground rail"
            }
            # gate contacts alternate top and bottom, so both rows join at the left
            set x_join [expr {[left $first_strip] - 0.3}]
            set upper [gate_bar [dict get $switch top] [list $x_join [mid [lindex [dict get $tie bottom] 0] x]]]
            set lower [gate_bar [dict get $switch bottom] [list $x_join]]
            wire m1 0.23 $x_join [mid $lower y] $x_join [mid $upper y]
        }
        if {[info exists track($bit)]} {
            set y_run [expr {$y_track0 + $track($bit) * 0.8}]
            set x_up [expr {[lindex $span($bit) 1] - 0.2}]
            wire m3 0.4 $x_line $y_run $x_line $y_drain
            wire m3 0.4 $x_up $y_run $x_line $y_run
            wire m3 0.4 $x_up $y_bank $x_up $y_run
        } else {
            wire m3 0.4 $x_line $y_bank $x_line $y_drain
        }
        name_net b$bit m3 [expr {$x_line - 0.2}] [expr {$y_vdd - 0.2}] [expr {$x_line + 0.2}] [expr {$y_vdd + 0.2}]
        set pad [lindex [dict get $tie bottom] 0]
        set x_gate [mid $pad x]
        wire m1 0.23 $x_gate [mid $pad y] $x_gate [mid $upper y]
        name_net band$bit m1 [expr {$x_gate - 0.115}] [expr {[mid $upper y] + 0.2}] [expr {$x_gate + 0.115}] [expr {[mid $pad y] - 0.2}]
    }
    # the tie sources share a line that starts at the parking drain
    wire m2 0.26 $x_park $y_tie [tcl::mathfunc::max {*}$tie_sources] $y_tie

    # half step: XCh sits under XCb0 with its top plate on b0 and its bottom plate on ground
    set half $placed_units(0,0)
    set step $placed_units(0,1)
    set switch [dict get $placed sw0]
    set hx [mid [dict get $half plate] x]
    set hy [mid [dict get $half plate] y]
    set top_plate [dict get $half top]
    set tab [dict get $step tab]
    set jog_y [expr {[top [dict get $half plate]] + 0.6}]
    rect m4 [expr {[right $top_plate] - 0.45}] [mid $top_plate y] [right $top_plate] [expr {$jog_y + 0.15}]
    rect m4 [expr {[right $top_plate] - 0.45}] [expr {$jog_y - 0.15}] [expr {[right $tab] + 0.08}] [expr {$jog_y + 0.15}]
    rect m4 [expr {[left $tab] - 0.08}] [expr {$jog_y - 0.15}] [expr {[right $tab] + 0.08}] [expr {[bottom $tab] + 0.1}]
    set y_drop [expr {$y_track0 + $track(0) * 0.8}]
    if {abs($x_drop - ([left $top_plate] + 0.7)) > 0.001} {
        error "the half step drop misses its top plate"
    }
    wire m4 0.7 $x_drop $hy $x_drop $y_drop
    via3 $x_drop $y_drop
    set x_line [mid [strip $switch 0] x]
    set y_drain [mid [strip $switch 0] y]
    wire m3 0.42 $x_drop $y_drop $x_line $y_drop
    wire m3 0.4 $x_line $y_drop $x_line $y_drain
    stack $x_line $y_drain 3
    name_net b0 m3 [expr {$x_line - 0.2}] [expr {$y_vdd - 0.2}] [expr {$x_line + 0.2}] [expr {$y_vdd + 0.2}]
    to_rail $switch 1 $y_vss
    set pad [lindex [dict get $switch top] 0]
    rect m1 [left $pad] [bottom $pad] [right $pad] [expr {[top $pad] + 0.4}]
    name_net band0 m1 [left $pad] [bottom $pad] [right $pad] [expr {[top $pad] + 0.4}]
    set plate [dict get $half plate]
    if {$x_ground > [right $plate] - 0.5} {
        rect m3 [expr {[right $plate] - 0.5}] [bottom $plate] [expr {$x_ground + 0.2}] [expr {[bottom $plate] + 0.5}]
    }
    wire m3 0.4 $x_ground [bottom $plate] $x_ground $y_vss
    via2 $x_ground $y_vss
    via1 $x_ground $y_vss

    return [list $x0 [expr {$y_vss - 0.15}] $x_end [expr {$y_bus + 0.25}]]
}

# run

set stage_nets [dict create]
set stage_ports [dict create]
set index 1
foreach name {vdd vss in out pctl nctl en en_b band0 band1 band2 band3 band4 tap} {
    dict set stage_nets $name $name
    dict set stage_ports $name $index
    incr index
}
foreach name {sp sn b0 b1 b2 b3 b4} {
    dict set stage_nets $name $name
}

set probes {}
if {[catch {
    set devices [stage_devices [read_subckt $schematic vco] 1]
    file mkdir $folder
    cd $folder
    foreach old [glob -nocomplain *.mag] {
        file delete $old
    }
    load vco_stage
    cellname delete (UNNAMED)
    draw_stage $devices 0.0 0.0 $stage_nets $stage_ports ""
    foreach probe [lsort -unique $probes] {
        if {[cellname list parents $probe] eq ""} {
            cellname delete $probe
            file delete $probe.mag
        }
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    set x1 [magic::i2u $x1]; set y1 [magic::i2u $y1]
    set x2 [magic::i2u $x2]; set y2 [magic::i2u $y2]
    select clear
    puts [format "vco_stage: %.2f x %.2f um, wells included" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    writeall force

    # DRC on a flattened copy, since a device cell checked alone flags gate pads that the
    # stage wiring completes
    flatten vco_stage_flat
    load vco_stage_flat
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set found [drc listall why]
    set errors 0
    foreach {why boxes} $found {
        incr errors [llength $boxes]
    }
    puts "drc errors = $errors ([drc list style], flattened)"
    foreach {why boxes} $found {
        set where [lindex $boxes 0]
        puts "  [llength $boxes] x $why, first at ([magic::i2u [lindex $where 0]], [magic::i2u [lindex $where 1]]) um"
    }
} message]} {
    puts stderr "layout/vco.tcl: $message"
    exit 1
}
quit -noprompt
