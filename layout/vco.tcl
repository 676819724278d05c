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
    set roles [dict create sp XMsp$stage sc XMsc$stage ip XMip$stage in XMin$stage sn XMsn$stage \
                   nc XMnc$stage kp XMkp$stage kn XMkn$stage tp XMtp$stage tn XMtn$stage]
    for {set bit 0} {$bit < 5} {incr bit} {
        dict set roles sw$bit XMsw${stage}_$bit
        dict set roles cb$bit XCb${stage}_$bit
        dict set roles pl$bit XMpl${stage}_$bit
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
            dict set device finger [expr {double([dict get $device w]) / $fingers}]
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

# metal2 to metal4, with the metal3 pad at its minimum area
proc up_to_m4 {x y} {
    via2 $x $y
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.21}] [expr {$x + 0.3}] [expr {$y + 0.21}]
    via3 $x $y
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

# MIM units

# The units are painted, not generated, because the kit's generator clamps w and l to 2 um and
# draws each bottom plate 4.26 um wide for a via tab that the stage does not use. A bit's units
# share one metal3 bottom plate, so only that plate's area and edge load the node.
set mim_enclosure 0.14
set mim_contact_inset 0.2
set mim_space 0.84
set mim_plate_space 1.2

proc mim_unit {x y w l} {
    set inset $::mim_contact_inset
    rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    rect mimcapcontact [expr {$x + $inset}] [expr {$y + $inset}] [expr {$x + $w - $inset}] [expr {$y + $l - $inset}]
    rect m4 [expr {$x + $inset - 0.005}] [expr {$y + $inset - 0.005}] \
        [expr {$x + $w - $inset + 0.005}] [expr {$y + $l - $inset + 0.005}]
}

# Band slots: tie above switch for each bit, left to right from bit 4, each no further left
# than its floor. The switch hangs from the tie's well rather than sitting on the ground rail,
# so that the plate line down to both drains stays short.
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
        dict set placed pl$bit [place_mos xpl$bit$suffix [dict get $devices pl$bit] $start $y_vdd top $p_options]
        set right_p [right [dict get $placed pl$bit box]]
        set probe [probe_cell $devices sw$bit $n_options]
        lassign [cellname list property $probe FIXED_BBOX] bx1 by1 bx2 by2
        set reach [expr {[top [bounds [cell_rects $probe pwell]]] - [magic::i2u $by1]}]
        set y_switch [grid [expr {[bottom [dict get $placed pl$bit well]] - $reach}]]
        if {$y_switch < $y_vss - 0.001} {
            error "the bit $bit switch does not fit under its tie"
        }
        dict set placed sw$bit [place_mos xsw$bit$suffix [dict get $devices sw$bit] $start $y_switch bottom $n_options]
        set right_n [right [dict get $placed sw$bit box]]
    }
    return $placed
}

proc remove_slots {suffix} {
    foreach bit {4 3 2 1 0} {
        foreach kind {pl sw} {
            select cell x$kind$bit$suffix
            delete
        }
    }
}

# a device cell made only to read its extent, deleted once the stage is drawn
proc probe_cell {devices role options} {
    set probe [magic::gencell_makecell sky130::[dict get $devices $role model] \
                   w [dict get $devices $role finger] l [dict get $devices $role l] \
                   nf [dict get $devices $role nf] {*}$options]
    lappend ::probes $probe
    return $probe
}

# well edge to the far side of the box: down from the top for a pfet, up from the bottom for an nfet
proc reach {devices role options} {
    set probe [probe_cell $devices $role $options]
    lassign [cellname list property $probe FIXED_BBOX] bx1 by1 bx2 by2
    if {[string match *pfet* [dict get $devices $role model]]} {
        return [expr {[magic::i2u $by2] - [bottom [bounds [cell_rects $probe nwell]]]}]
    }
    return [expr {[top [bounds [cell_rects $probe pwell]]] - [magic::i2u $by1]}]
}

# an nfet hung from the well of the pfet above it, its strip below the pfet's strip
proc hang {instance devices role above above_strip strip options} {
    set y [grid [expr {[bottom [dict get $above well]] - [reach $devices $role $options]}]]
    set trial [place_mos $instance [dict get $devices $role] 0 $y bottom $options]
    set offset [expr {[mid [strip $above $above_strip] x] - [mid [strip $trial $strip] x]}]
    select cell $instance
    delete
    return [place_mos $instance [dict get $devices $role] [expr {[left [dict get $trial box]] + $offset}] \
                $y bottom $options]
}

# Boxes of one well type must abut or keep the gap. Boxes of opposite types only must not
# overlap, because a hung nfet stops at the well of its pfet.
proc check_spacing {placed gap} {
    set roles [lsort [dict keys $placed]]
    foreach a $roles {
        foreach b $roles {
            if {[string compare $a $b] >= 0} {
                continue
            }
            lassign [dict get $placed $a box] ax1 ay1 ax2 ay2
            lassign [dict get $placed $b box] bx1 by1 bx2 by2
            set space [expr {max($bx1 - $ax2, $ax1 - $bx2, $by1 - $ay2, $ay1 - $by2)}]
            set same [expr {[dict get $placed $a kind] eq [dict get $placed $b kind]}]
            if {$space < -0.001 || ($same && $space > 0.001 && $space < $gap)} {
                error "x$a and x$b are [format %.3f $space] um apart; they must abut or leave $gap um"
            }
        }
    }
}

# Draw one stage with the lower left corner of its rails at (x0, y0). nets maps the stage's
# own names (vdd vss in out pfix nfix pctl nctl en en_b band0..band4 tap sp sn b0..b4) to the
# names written on the layout; ports gives the port index of each name made a port, or is empty.
proc draw_stage {devices x0 y0 nets ports suffix} {
    set ::stage_names $nets
    set ::stage_ports $ports
    set gap 0.8
    # Ring contacts stop short of the corners, because abutting rings otherwise put two rows
    # of contacts 0.17 um apart where they overlap.
    set p_options {topc 0 botc 1 viagt 70}
    set n_options {topc 1 botc 0 viagb 70}
    set tie_sources {}

    # bottom row: control nfet, then the fixed nfet reaching under the inverter
    set placed [dict create]
    set y_vss $y0
    dict set placed nc [place_mos xnc$suffix [dict get $devices nc] $x0 $y_vss bottom $n_options]
    dict set placed sn [place_mos xsn$suffix [dict get $devices sn] [right [dict get $placed nc box]] \
                            $y_vss bottom $n_options]

    # The top row hangs from the vdd rail, clear of the bottom row's wells, and the inverter
    # nfet hangs from its pfet's well, clear of the fixed nfet under it.
    set tallest 0.0
    foreach role {sp ip tp kp pl0 pl1 pl2 pl3 pl4} {
        set tallest [expr {max($tallest, [reach $devices $role $p_options])}]
    }
    set highest 0.0
    foreach role {nc sn} {
        set highest [expr {max($highest, [top [dict get $placed $role well]])}]
    }
    foreach role {tn kn sw0 sw1 sw2 sw3 sw4} {
        set highest [expr {max($highest, $y_vss + [reach $devices $role $n_options])}]
    }
    set column [expr {[top [dict get $placed sn box]] + [reach $devices in $n_options] + \
                          [reach $devices ip $p_options]}]
    set y_vdd [grid [expr {max($highest + $tallest, $column)}]]
    if {$y_vdd > $column + 0.001 && $y_vdd < $column + $gap} {
        set y_vdd [grid [expr {$column + $gap}]]
    }

    # top row
    dict set placed sp [place_mos xsp$suffix [dict get $devices sp] $x0 $y_vdd top $p_options]
    set x [right [dict get $placed sp box]]
    dict set placed ip [place_mos xip$suffix [dict get $devices ip] $x $y_vdd top $p_options]
    set x [right [dict get $placed ip box]]
    dict set placed tp [place_mos xtp$suffix [dict get $devices tp] $x $y_vdd top $p_options]
    # the parking pfet keeps the gap from the taller tap pfet, so that the nfet under it clears that well
    set x [expr {[right [dict get $placed tp box]] + $gap}]
    dict set placed kp [place_mos xkp$suffix [dict get $devices kp] $x $y_vdd top $p_options]

    # The control pfet stands on the vdd rail over the fixed pfet, in the corner left of the
    # bank, with its gate contacts on top. Its ring shares the rail with the top row's.
    dict set placed sc [place_mos xsc$suffix [dict get $devices sc] $x0 $y_vdd bottom $n_options]

    # the inverter nfet clears the taller fixed pfet beside it
    set y_in [grid [expr {[bottom [dict get $placed ip well]] - [reach $devices in $n_options]}]]
    set x_hang [expr {[right [dict get $placed sp well]] + 0.4}]
    dict set placed in [place_mos xin$suffix [dict get $devices in] $x_hang $y_in bottom $n_options]

    # tap and parking nfets under their pfets: the tap drains and the parking drains line up
    dict set placed tn [hang xtn$suffix $devices tn [dict get $placed tp] 1 1 $n_options]
    dict set placed kn [hang xkn$suffix $devices kn [dict get $placed kp] 0 0 $n_options]
    foreach role {in tn kn} {
        if {[bottom [dict get $placed $role box]] < $y_vss - 0.001} {
            error "x$role does not fit under its pfet"
        }
    }
    check_spacing $placed $gap

    # bank geometry: every bit is one block of its own units, in two rows from two units on
    set unit_space $::mim_space
    set enclosure $::mim_enclosure
    set row_h 0.0
    foreach bit {4 3 2 1 0} {
        set device [dict get $devices cb$bit]
        set units [dict get $device m]
        if {$units > 1 && $units % 2} {
            error "[dict get $device name] has $units units; a block of two rows needs an even count"
        }
        set size($bit) [list [dict get $device w] [dict get $device l]]
        set rows($bit) [expr {$units > 1 ? 2 : 1}]
        set columns($bit) [expr {($units + 1) / 2}]
        set width($bit) [expr {$columns($bit) * [dict get $device w] + ($columns($bit) - 1) * $unit_space + 2 * $enclosure}]
        set row_h [expr {max($row_h, [dict get $device l])}]
    }

    # Each block sits over its own slot, so that its plate line drops straight to the tie and the
    # switch. Bit 4's block reaches left from its tie towards the inverter, and a slot that falls
    # left of its block moves right and the blocks are placed again.
    set floors [dict create 4 -1e9 3 -1e9 2 -1e9 1 -1e9 0 -1e9]
    for {set round 0} {$round < 6} {incr round} {
        set placed [place_slots $devices $placed $floors $y_vdd $y_vss $gap $p_options $n_options $suffix]
        set moved 0
        set edge [right [dict get $placed sc well]]
        foreach bit {4 3 2 1 0} {
            set tie [dict get $placed pl$bit]
            set x_line [mid [strip $tie 0] x]
            set x_left [grid [expr {max($edge + $::mim_plate_space, $x_line + 0.2 - $width($bit))}]]
            if {$x_line < $x_left + 0.2 - 0.001} {
                dict set floors $bit [grid [expr {[left [dict get $tie box]] + $x_left + 0.2 - $x_line}]]
                set moved 1
                break
            }
            set plate_x($bit) $x_left
            set edge [expr {$x_left + $width($bit)}]
        }
        if {!$moved} {
            break
        }
        remove_slots $suffix
    }
    if {$moved} {
        error "the band slots do not settle under their capacitor blocks"
    }
    set bank_end $edge

    # top row wells closer than their spacing are joined
    set row {}
    foreach role [dict keys $placed] {
        if {[dict get $placed $role kind] eq "p" && $role ne "sc"} {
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

    # rails
    set x_end $bank_end
    foreach role [dict keys $placed] {
        set x_end [expr {max($x_end, [right [dict get $placed $role box]] + 0.2)}]
    }
    wire m1 0.3 $x0 $y_vdd $x_end $y_vdd
    wire m1 0.3 $x0 $y_vss $x_end $y_vss
    name_net vdd m1 $x0 [expr {$y_vdd - 0.15}] [expr {$x0 + 1.0}] [expr {$y_vdd + 0.15}]
    name_net vss m1 $x0 [expr {$y_vss - 0.15}] [expr {$x0 + 1.0}] [expr {$y_vss + 0.15}]

    set sc [dict get $placed sc]
    set sp [dict get $placed sp]
    set ip [dict get $placed ip]
    set in [dict get $placed in]
    set sn [dict get $placed sn]
    set nc [dict get $placed nc]
    set tp [dict get $placed tp]
    set tn [dict get $placed tn]
    set kp [dict get $placed kp]
    set kn [dict get $placed kn]

    # heights: top strips end together, as do bottom strips of the untied bottom row
    set y_ptop [top [strip $ip 0]]
    set y_out [expr {$y_ptop - 0.21}]
    set y_sp [expr {max([bottom [strip $ip 0]], [bottom [strip $sp 1]]) + 0.25}]
    set y_sc [expr {[bottom [strip $sc 1]] + 0.25}]
    set y_sn [expr {[bottom [strip $sn 0]] + 0.21}]
    set y_in_source [expr {[bottom [strip $in 0]] + 0.21}]
    set y_gap [expr {([top [dict get $tn box]] + [bottom [dict get $tp box]]) / 2.0}]

    # supply strips
    foreach index [strips_of $sc 0] { to_rail $sc $index $y_vdd }
    foreach index [strips_of $sp 0] { to_rail $sp $index $y_vdd }
    foreach index [strips_of $sn 0] { to_rail $sn $index $y_vss }
    foreach index [strips_of $nc 0] { to_rail $nc $index $y_vss }
    to_rail $tp 0 $y_vdd
    to_rail $kp 1 $y_vdd
    to_rail $tn 0 $y_vss
    to_rail $kn 1 $y_vss

    # starving devices and inverter
    name_net pfix m1 {*}[gate_bar [dict get $sp bottom]]
    name_net nfix m1 {*}[gate_bar [dict get $sn top]]
    name_net pctl m1 {*}[gate_bar [dict get $sc top]]
    name_net nctl m1 {*}[gate_bar [dict get $nc top]]
    set x_in [mid [lindex [dict get $in top] 0] x]
    set upper [gate_bar [dict get $ip bottom] [list $x_in]]
    set lower [gate_bar [dict get $in top]]
    wire m1 0.23 $x_in [mid $lower y] $x_in [mid $upper y]
    # at the minimum length the gate contacts alternate top and bottom, so both rows join at the right
    if {[llength [dict get $in bottom]] > 0} {
        set x_join [expr {[right [strip $in -1]] + 0.3}]
        set lower [gate_bar [dict get $in top] [list $x_join]]
        set under [gate_bar [dict get $in bottom] [list $x_join]]
        wire m1 0.23 $x_join [mid $under y] $x_join [mid $lower y]
    }
    name_net in m1 [expr {$x_in - 0.115}] [mid $lower y] [expr {$x_in + 0.115}] [mid $upper y]

    set x_spine [mid [strip $in 1] x]
    set x_park [mid [strip $kp 0] x]
    # the control pfet's drains drop across the vdd rail to the fixed pfet's strap
    set x_drop [mid [strip $sc [lindex [strips_of $sc 1] end]] x]
    strap $sc [strips_of $sc 1] $y_sc
    set ends [strap $sp [strips_of $sp 1] $y_sp [list $x_drop]]
    wire m2 0.26 $x_drop $y_sc $x_drop $y_sp
    strap $ip [strips_of $ip 0] $y_sp [list [lindex $ends 0]]
    name_net sp m2 [lindex $ends 0] [expr {$y_sp - 0.13}] [expr {[lindex $ends 0] + 0.3}] [expr {$y_sp + 0.13}]

    # the fixed nfet's drain nearest the inverter's sources rises straight to them
    set x_source [mid [strip $in [lindex [strips_of $in 0] end]] x]
    set x_link {}
    foreach index [strips_of $sn 1] {
        set x [mid [strip $sn $index] x]
        if {$x_link eq "" || abs($x - $x_source) < abs($x_link - $x_source)} {
            set x_link $x
        }
    }
    set ends [strap $sn [strips_of $sn 1] $y_sn]
    strap $nc [strips_of $nc 1] $y_sn [list [lindex $ends 0]]
    strap $in [strips_of $in 0] $y_in_source [list $x_link]
    wire m2 0.26 $x_link $y_sn $x_link $y_in_source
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
    via1 $x_park [mid [strip $kn 0] y]
    wire m2 0.26 $x_park $y_gap $x_park $y_out

    # tap inverter: gates on the parking drain line through the gap, drains to the tap
    set pad_p [lindex [dict get $tp bottom] 0]
    set pad_n [lindex [dict get $tn top] 0]
    set x_gate [expr {(max([left $pad_p], [left $pad_n]) + min([right $pad_p], [right $pad_n])) / 2.0}]
    if {min([right $pad_p], [right $pad_n]) - max([left $pad_p], [left $pad_n]) < 0.14} {
        error "the tap gate pads do not line up"
    }
    wire m1 0.14 $x_gate [mid $pad_n y] $x_gate [mid $pad_p y]
    wire m1 0.26 $x_gate $y_gap $x_park $y_gap
    via1 $x_park $y_gap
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

    # parking gates, each pad stretched towards the other to the metal1 minimum area
    set pad [lindex [dict get $kp bottom] 0]
    rect m1 [left $pad] [expr {[bottom $pad] - 0.25}] [right $pad] [top $pad]
    name_net en m1 [left $pad] [expr {[bottom $pad] - 0.25}] [right $pad] [top $pad]
    set pad [lindex [dict get $kn top] 0]
    rect m1 [left $pad] [bottom $pad] [right $pad] [expr {[top $pad] + 0.25}]
    name_net en_b m1 [left $pad] [bottom $pad] [right $pad] [expr {[top $pad] + 0.25}]

    # The bank stays off the vdd rail and keeps 1.34 um from the output's metal3 below it, so every
    # bottom plate lies over the substrate alone.
    set y_bank [grid [expr {max($y_vdd + 0.15 + 0.3 + $enclosure, $y_out + 0.21 + 1.34)}]]
    set pitch_row [expr {$row_h + $unit_space}]
    set y_bus [expr {$y_bank + $row_h + $unit_space / 2.0}]

    # capacitor units: top plates up to the bus between the rows, one bottom plate a bit
    set bus_x {}
    foreach bit {4 3 2 1 0} {
        lassign $size($bit) w l
        for {set c 0} {$c < $columns($bit)} {incr c} {
            set ux [expr {$plate_x($bit) + $enclosure + $c * ($w + $unit_space)}]
            set cx [expr {$ux + $w / 2.0}]
            for {set r 0} {$r < $rows($bit)} {incr r} {
                set uy [expr {$y_bank + $r * $pitch_row}]
                mim_unit $ux $uy $w $l
                wire m4 0.8 $cx [expr {$uy + $l / 2.0}] $cx $y_bus
            }
            lappend bus_x $cx
        }
        set y_plate [expr {$y_bank + ($rows($bit) - 1) * $pitch_row + $l + $enclosure}]
        rect m3 $plate_x($bit) [expr {$y_bank - $enclosure}] [expr {$plate_x($bit) + $width($bit)}] $y_plate
    }
    set bus_x [lsort -real $bus_x]
    wire m4 0.5 [lindex $bus_x 0] $y_bus [lindex $bus_x end] $y_bus

    # the output reaches the bank down the column nearest the inverter
    set sx [lindex $bus_x 0]
    foreach x $bus_x {
        if {abs($x - $x_spine) < abs($sx - $x_spine)} {
            set sx $x
        }
    }
    foreach bit {4 3 2 1 0} {
        set x_line [mid [strip [dict get $placed pl$bit] 0] x]
        if {$x_line > min($sx, $x_spine) - 0.6 && $x_line < max($sx, $x_spine) + 0.6} {
            error "the bit $bit plate line crosses the output's metal3"
        }
    }
    wire m4 0.5 $sx $y_out $sx [expr {$y_bank + $row_h / 2.0}]
    via3 $sx $y_out
    wire m3 0.42 $sx $y_out $x_spine $y_out

    # band slots: plate lines down to the tie and switch drains
    foreach bit {4 3 2 1 0} {
        set tie [dict get $placed pl$bit]
        set switch [dict get $placed sw$bit]
        set x_line [mid [strip $tie 0] x]
        # tie: drain on the plate, source on the output line
        stack $x_line [mid [strip $tie 0] y] 3
        set x_source [mid [strip $tie 1] x]
        # the source climbs to metal4 far enough right to clear the plate line in metal3
        set x_jog [expr {$x_line + 1.0}]
        via1 $x_source $y_out
        wire m2 0.32 $x_source $y_out $x_jog $y_out
        up_to_m4 $x_jog $y_out
        lappend tie_sources $x_jog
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
        wire m3 0.3 $x_line [expr {$y_bank - $enclosure}] $x_line $y_drain
        name_net b$bit m3 [expr {$x_line - 0.2}] [expr {$y_vdd - 0.2}] [expr {$x_line + 0.2}] [expr {$y_vdd + 0.2}]
        set pad [lindex [dict get $tie bottom] 0]
        set x_gate [mid $pad x]
        wire m1 0.23 $x_gate [mid $pad y] $x_gate [mid $upper y]
        name_net band$bit m1 [expr {$x_gate - 0.115}] [expr {[mid $upper y] + 0.2}] [expr {$x_gate + 0.115}] [expr {[mid $pad y] - 0.2}]
    }
    # The tie sources share a metal4 line from the parking drain. Metal4 keeps it off the tie wells
    # and rails, so it loads the output less than a metal2 line does.
    up_to_m4 $x_park $y_out
    wire m4 0.3 $x_park $y_out [tcl::mathfunc::max {*}$tie_sources] $y_out

    return [list $x0 [expr {$y_vss - 0.15}] $x_end [expr {max($y_bank + $pitch_row + $row_h + $enclosure, [top [dict get $sc box]])}]]
}

# run

set stage_nets [dict create]
set stage_ports [dict create]
set index 1
foreach name {vdd vss in out pfix nfix pctl nctl en en_b band0 band1 band2 band3 band4 tap} {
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
    if {$errors > 0} {
        error "vco_stage has $errors drc errors"
    }
} message]} {
    puts stderr "layout/vco.tcl: $message"
    exit 1
}
quit -noprompt
