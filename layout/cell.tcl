# ==============================================================================
# cell.tcl    Magic drawing of one block from its tables
# ==============================================================================

# A block's script sets cell_name and sources this file. Magic carries on
# after an error in a script and then exits with status 0, so the drawing is
# sourced again under catch and a failure exits with 1.
if {![info exists drawing]} {
    set drawing 1
    if {[catch {source [info script]}]} {
        puts stderr $::errorInfo
        exit 1
    }
    quit -noprompt
}

set here [file dirname [file normalize [info script]]]
set out_dir [file join [file dirname $here] build layout]

# Sizes come from the schematic through scripts/layout_table.py.
source [file join $out_dir ${cell_name}_devices.tcl]
source [file join $here ${cell_name}_table.tcl]

# ------------------------------------------------------------------------------
# Rules and pitches
# ------------------------------------------------------------------------------

# Every length below is in Magic internal units of 5 nm.
proc um {value} { return [expr {int(round($value * 200.0))}] }

set device_gap      [um 0.5]
set passive_gap     [um 1.0]
set thick_gap       [um 1.2]
set ring_margin     [um 1.0]

# The body ring of an isolated well sits 1.4 um inside the deep n-well edge.
# Its tap then keeps 0.28 um from the n-well ring, which starts 1.03 um inside.
set dnwell_margin   [um 1.4]
set group_gap       [um 1.5]
set dnwell_gap      [um 7.0]
set row_well_gap    [um 1.5]
set row_dnwell_gap  [um 7.0]
set track_width     [um 0.4]
set track_pitch     [um 0.72]
set track_clearance [um 0.8]
set channel_gap     [um 0.6]
set track_overhang  [um 0.25]
set track_min       [um 1.0]
set pad_m3          100
set trunk_width     [um 0.4]
set m3_space        60
set m4_space        60
set gate_bar_height [um 0.4]
set gate_strap_step 4
set source_strap_step 8
set bar_pitch       [um 0.8]
set bar_min_height  [um 1.3]
set pin_inset       [um 0.4]

# Optional table entries
if {![info exists spaced_nets]} { set spaced_nets {} }
if {![info exists outside_gap]} { set outside_gap 0 }
set outside_gap [expr {max([um $outside_gap], $m4_space)}]

# Geometry of the generator's cells: contact strips sit 0.145 um inside the
# diffusion edge with metal 1 0.23 um wide, and the tap ring of a deep n-well
# runs 0.03 um outside it.
set strip_inset     29
set strip_half      23
set dnwell_ring     6
set gate_stack_lift 40

# Capacitor top plate tab. Its metal 3 island stays 1.4 um off the bottom
# plate, because other metal 3 needs 1.2 um to the plate and 1.34 um to capm.
set tab_half        50
set island_gap      [um 1.4]

# Top plate bar of a capacitor grid. It keeps 0.6 um from the bottom plate
# strips, because metal 4 joined to a wide plate needs 0.4 um.
set plate_bar_gap   [um 0.6]
set plate_bar_width [um 1.0]
set plate_stub_half [um 1.0]

# Half sizes of the via stacks
set half_via1   26
set half_via2   28
set half_via3   32
set half_m1_y   32
set half_m2_x   28
set half_m2_y   37
set half_m3     33

# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------

foreach {name type width length fingers units drain gate source body} $devices {
    set device($name) [dict create type $type w $width l $length nf $fingers units $units \
                           d $drain g $gate s $source b $body]
}

proc device_field {name field} {
    global device
    if {![info exists device($name)]} { error "device $name is in the floorplan but not in the table" }
    return [dict get $device($name) $field]
}

proc is_pfet {type} { return [string match pfet* $type] }

proc is_thick {type} { return [regexp {_(03v3|05v0|g5v0)} $type] }

proc device_kind {type} {
    if {[string match res_* $type]} { return resistor }
    if {[string match cap_* $type]} { return capacitor }
    return mos
}

proc diff_layer {type} {
    set layer [expr {[is_pfet $type] ? "pdiff" : "ndiff"}]
    if {[is_thick $type]} { set layer mv$layer }
    return $layer
}

# ------------------------------------------------------------------------------
# Prototype devices from the PDK's generator
# ------------------------------------------------------------------------------

load proto_scratch
snap internal

proc bbox_of {layer area} {
    box values {*}$area
    select clear
    select area $layer
    set found [select bbox]
    select clear
    return $found
}

# The generator joins the units of each column of a grid, the top plates by
# metal 4 and the bottom plates by the metal 4 strip of their contacts. The
# columns are joined here, the bottom plates by one sheet of metal 3 and the
# top plates by a metal 4 bar above the ends of those strips.
proc join_plates {width columns} {
    global plate_bar_gap plate_bar_width plate_stub_half
    select top cell
    set cell_box [box values]
    lassign [bbox_of mimcap $cell_box] cx1 cy1 cx2 cy2
    box values {*}[bbox_of metal3 $cell_box]
    paint metal3
    set bar_y1 [expr {[lindex $cell_box 3] + $plate_bar_gap}]
    set bar_y2 [expr {$bar_y1 + $plate_bar_width}]
    box values $cx1 $bar_y1 $cx2 $bar_y2
    paint metal4
    set pitch [expr {$columns > 1 ? ($cx2 - $cx1 - $width) / ($columns - 1) : 0}]
    for {set k 0} {$k < $columns} {incr k} {
        set x [expr {$cx1 + $width / 2 + $k * $pitch}]
        box values [expr {$x - $plate_stub_half}] [expr {$cy2 - $plate_bar_width}] \
            [expr {$x + $plate_stub_half}] $bar_y2
        paint metal4
    }

    # The generator leaves the fixed bounding box of its last unit, and getcell
    # places a cell by that box, so it is widened to the whole grid.
    select top cell
    property FIXED_BBOX [box values]
}

# One generated cell for each type, width, length and finger count, and for
# each grid of capacitor units
proc prototype {type width length fingers {grid {}}} {
    global proto
    set key [list $type $width $length $fingers {*}$grid]
    if {[info exists proto($key)]} { return $key }

    load proto_scratch
    set generator sky130::sky130_fd_pr__${type}
    set kind [device_kind $type]
    set params [${generator}_defaults]
    dict set params w $width
    dict set params l $length
    switch $kind {
        mos {
            dict set params nf $fingers
            dict set params guard 0
            dict set params topc 1
            dict set params botc 0
            dict set params full_metal 1
        }
        resistor { dict set params guard 0 }
        capacitor {
            if {$grid ne ""} {
                dict set params nx [lindex $grid 0]
                dict set params ny [lindex $grid 1]
            }
        }
    }
    set instance proto_[llength [array names proto]]
    box values 0 0 0 0
    magic::gencell $generator $instance {*}$params
    set def [instance list celldef $instance]

    load $def
    if {$grid ne ""} { join_plates [um $width] [lindex $grid 0] }
    select top cell
    set cell_box [box values]
    lassign $cell_box x1 y1 x2 y2
    switch $kind {
        mos {
            set diff [bbox_of [diff_layer $type] $cell_box]
            set poly [bbox_of poly $cell_box]
            lassign $diff dx1 dy1 dx2 dy2
            set pads [bbox_of metal1 [list $dx1 [expr {$dy2 + 1}] $dx2 $y2]]
            set pitch [expr {($dx2 - $dx1 - 2 * $::strip_inset) / $fingers}]
            set entry [dict create diff $diff poly $poly pads $pads pitch $pitch]
        }
        resistor {
            set top [bbox_of metal1 [list $x1 0 $x2 $y2]]
            set bottom [bbox_of metal1 [list $x1 $y1 $x2 0]]
            set entry [dict create extent $cell_box \
                           ends [list [lindex $top 3] [lindex $bottom 1]]]
        }
        capacitor {
            set plate [bbox_of metal3 $cell_box]
            lassign [bbox_of mimcap $cell_box] cx1 cy1 cx2 cy2
            set top_plate [bbox_of metal4 [list $x1 $cy1 $cx2 $cy2]]
            set tab [expr {2 * $::tab_half + $::island_gap}]
            set entry [dict create plate $plate top_plate $top_plate \
                           extent [list $x1 [expr {$y1 - $tab}] $x2 [expr {$y2 + $tab}]]]
        }
    }

    set proto($key) [dict merge $entry [dict create kind $kind def $def cell $cell_box]]
    load proto_scratch
    return $key
}

# Left, bottom, right and top of a unit's own drawing around its cell origin
proc unit_extent {p} {
    global gate_bar_height
    if {[dict get $p kind] ne "mos"} { return [dict get $p extent] }
    lassign [dict get $p diff] dx1 dy1 dx2 dy2
    lassign [dict get $p poly] px1 py1 px2 py2
    lassign [dict get $p pads] gx1 gy1 gx2 gy2
    return [list $dx1 $py1 $dx2 [expr {max($gy2, $gy1 + $gate_bar_height, $py2)}]]
}

# ------------------------------------------------------------------------------
# Unit order
# ------------------------------------------------------------------------------

# Symmetric interleave: half of every count is spread evenly over one side and
# mirrored on the other, and odd units sit in the middle.
proc centroid_order {counts} {
    set keyed {}
    set middle {}
    set index 0
    foreach {name count} $counts {
        set half [expr {$count / 2}]
        for {set k 0} {$k < $half} {incr k} {
            lappend keyed [list [expr {($k + 0.5) / $half}] $index $name]
        }
        if {$count % 2} { lappend middle $name }
        incr index
    }
    set side {}
    foreach entry [lsort -real -index 0 [lsort -integer -index 1 $keyed]] {
        lappend side [lindex $entry 2]
    }
    return [concat [lreverse $side] $middle $side]
}

proc split_fingers {fingers parts} {
    set sizes {}
    for {set j 0} {$j < $parts} {incr j} {
        lappend sizes [expr {$fingers / $parts + ($j < $fingers % $parts ? 1 : 0)}]
    }
    return $sizes
}

# A block of the floorplan as a list of units: name fingers drain gate source
proc expand_block {block rail} {
    set style [lindex $block 0]
    set units {}
    if {$style eq "line"} {
        foreach name [lrange $block 1 end] {
            for {set u 0} {$u < [device_field $name units]} {incr u} {
                lappend units [list $name [device_field $name nf] \
                                   [device_field $name d] [device_field $name g] [device_field $name s]]
            }
        }
    } elseif {$style eq "centroid"} {
        lassign $block style dummies parts
        set names [lrange $block 3 end]
        set counts {}
        foreach name $names {
            set sizes($name) {}
            for {set u 0} {$u < [device_field $name units]} {incr u} {
                set sizes($name) [concat $sizes($name) [split_fingers [device_field $name nf] $parts]]
            }
            lappend counts $name [llength $sizes($name)]
        }
        foreach name [centroid_order $counts] {
            set fingers [lindex $sizes($name) 0]
            set sizes($name) [lrange $sizes($name) 1 end]
            lappend units [list $name $fingers [device_field $name d] [device_field $name g] [device_field $name s]]
        }
        set first [lindex $names 0]
        set dummy [list $first [device_field $first nf] $rail $rail $rail]
        for {set k 0} {$k < $dummies} {incr k} {
            set units [concat [list $dummy] $units [list $dummy]]
        }
    } elseif {$style eq "array"} {
        lassign $block style columns name
        set count [device_field $name units]
        if {$count % $columns} { error "$name has $count units, which do not fill $columns columns" }
        lappend units [list $name 1 [device_field $name d] [device_field $name g] [device_field $name s] \
                           [list $columns [expr {$count / $columns}]]]
    } else {
        error "unknown block style $style"
    }
    return $units
}

# ------------------------------------------------------------------------------
# Groups and rows
# ------------------------------------------------------------------------------

# Well kind, body net and oxide of a group. A capacitor has no body and may
# join any group, and a group of capacitors alone is ringed on the ground
# net. Thick-oxide units stand 1.2 um apart, so that the HVI of
# one cell keeps 0.83 um from the next. Closer cells merge their HVI only in
# the parent, which Magic writes as a sliver under the 0.6 um width rule.
proc group_well {group} {
    global ground_net
    set type {}
    set body {}
    set thick {}
    foreach block $group {
        set first [dict get {line 1 centroid 3 array 2} [lindex $block 0]]
        foreach name [lrange $block $first end] {
            set device_type [device_field $name type]
            if {[device_kind $device_type] eq "capacitor"} { continue }
            set this [expr {[is_pfet $device_type] ? "p" : "n"}]
            set oxide [is_thick $device_type]
            if {$type ne "" && ($this ne $type || [device_field $name b] ne $body || $oxide != $thick)} {
                error "group with $name mixes wells, bodies or oxides"
            }
            set type $this
            set body [device_field $name b]
            set thick $oxide
        }
    }
    if {$type eq ""} { return [list substrate $ground_net 0] }
    if {$type eq "p"} { return [list nwell $body $thick] }
    if {$body eq $ground_net} { return [list substrate $body $thick] }
    return [list isolated $body $thick]
}

# Places a group with its outer well edge at x0 and the origins of the device
# cells on y = 0. Returns the devices, the rings and the outer extent.
proc place_group {group x0} {
    global proto device_gap passive_gap thick_gap ring_margin dnwell_margin
    lassign [group_well $group] kind body thick
    set gap [expr {$thick ? $thick_gap : $device_gap}]

    set placed {}
    set x 0
    set top -1000000
    set bottom 1000000
    set previous {}
    foreach block $group {
        foreach unit [expand_block $block $body] {
            lassign $unit name fingers drain gate source grid
            set key [prototype [device_field $name type] [device_field $name w] [device_field $name l] $fingers $grid]
            set p $proto($key)
            set this [dict get $p kind]
            if {$previous ne ""} {
                set x [expr {$x + ($this eq "mos" && $previous eq "mos" ? $gap : $passive_gap)}]
            }
            lassign [unit_extent $p] ex1 ey1 ex2 ey2
            set dx [expr {$x - $ex1}]
            lappend placed [dict create name $name key $key dx $dx fingers $fingers \
                                d $drain g $gate s $source]
            set bottom [expr {min($bottom, $ey1)}]
            set top [expr {max($top, $ey2)}]
            set x [expr {$x + $ex2 - $ex1}]
            set previous $this
        }
    }
    set width $x

    # Ring centre lines, then the outer well edge
    set ring [list [expr {-$ring_margin}] [expr {$bottom - $ring_margin}] \
                   [expr {$width + $ring_margin}] [expr {$top + $ring_margin}]]
    set rings [list [list psd $body $ring]]
    switch $kind {
        substrate { set grow 60 }
        nwell     { set rings [list [list nsd $body $ring]]; set grow 60 }
        isolated {
            lassign $ring r1 r2 r3 r4
            set deep [list [expr {$r1 - $dnwell_margin}] [expr {$r2 - $dnwell_margin}] \
                           [expr {$r3 + $dnwell_margin}] [expr {$r4 + $dnwell_margin}]]
            lappend rings [list dnwell $::supply_net $deep]
            set grow [expr {$dnwell_margin + 80 + $::dnwell_ring}]
        }
    }
    lassign $ring r1 r2 r3 r4
    set outer [list [expr {$r1 - $grow}] [expr {$r2 - $grow}] [expr {$r3 + $grow}] [expr {$r4 + $grow}]]

    # Shift so that the outer edge starts at x0
    set shift [expr {$x0 - [lindex $outer 0]}]
    set moved {}
    foreach item $placed {
        dict set item dx [expr {[dict get $item dx] + $shift}]
        lappend moved $item
    }
    set shifted_rings {}
    foreach r $rings {
        lassign $r rtype rnet rbox
        lassign $rbox b1 b2 b3 b4
        lappend shifted_rings [list $rtype $rnet [list [expr {$b1 + $shift}] $b2 [expr {$b3 + $shift}] $b4]]
    }
    lassign $outer o1 o2 o3 o4
    return [dict create kind $kind body $body devices $moved rings $shifted_rings \
                outer [list [expr {$o1 + $shift}] $o2 [expr {$o3 + $shift}] $o4]]
}

proc place_row {groups} {
    global group_gap dnwell_gap
    set x 0
    set placed {}
    set previous {}
    foreach group $groups {
        lassign [group_well $group] kind body
        if {$previous ne ""} {
            set gap [expr {($kind eq "isolated" || $previous eq "isolated") ? $dnwell_gap : $group_gap}]
            set x [expr {$x + $gap}]
        }
        set g [place_group $group $x]
        lappend placed $g
        set x [lindex [dict get $g outer] 2]
        set previous $kind
    }
    return $placed
}

# ------------------------------------------------------------------------------
# Terminals of a row
# ------------------------------------------------------------------------------

# A single finger whose gate shares a net with its source or drain is tied to
# that strip in metal 1, which keeps rails out of the gate channel.
proc gate_tie {item} {
    if {[dict get $item fingers] != 1} { return "" }
    if {[dict get $item g] eq [dict get $item s]} { return source }
    if {[dict get $item g] eq [dict get $item d]} { return drain }
    return ""
}

# Terminals of a resistor or capacitor, as {side x y net layer tab_end}. A
# resistor's top end goes up and its bottom end down. A capacitor turns to the
# side where a resistor of its group meets its top plate.
proc passive_terminals {item p upward_nets} {
    global half_m1_y half_m3 tab_half island_gap
    set dx [dict get $item dx]
    set top_net [dict get $item d]
    set bottom_net [dict get $item s]
    if {[dict get $p kind] eq "resistor"} {
        lassign [dict get $p ends] top bottom
        return [list [list upper $dx [expr {$top - $half_m1_y}] $top_net m1 {}] \
                     [list lower $dx [expr {$bottom + $half_m1_y}] $bottom_net m1 {}]]
    }

    lassign [dict get $p plate] px1 py1 px2 py2
    lassign [dict get $p top_plate] tx1 ty1 tx2 ty2
    set tab_x [expr {$dx + $tx1 + 2 * $tab_half}]
    set plate_x [expr {$dx + $px2 - 2 * $tab_half}]
    if {$top_net in $upward_nets} {
        return [list [list upper $plate_x [expr {$py2 - $half_m3}] $bottom_net m3 {}] \
                     [list upper $tab_x [expr {$py2 + $island_gap + $tab_half}] $top_net m4 \
                          [expr {$ty2 - 2 * $tab_half}]]]
    }
    return [list [list lower $plate_x [expr {$py1 + $half_m3}] $bottom_net m3 {}] \
                 [list lower $tab_x [expr {$py1 - $island_gap - $tab_half}] $top_net m4 \
                      [expr {$ty1 + 2 * $tab_half}]]]
}

# Each terminal is {x y net}, in row coordinates, and a passive's adds the
# layer that its strap starts on and the inner end of a capacitor's tab.
# Single fingers get a stack at the bottom of each strip, except that a strip
# on the group's body net drops to the ring in metal 1. That keeps rail straps
# from running beside the drain straps of a mirror. Fingered devices join their strips with a source
# bar and a drain bar in metal 2 and strap only some of them, which leaves
# gaps in the channel for trunks. Gate stacks sit on the bar above the fingers.
proc row_terminals {groups} {
    global proto gate_strap_step source_strap_step bar_pitch bar_min_height pin_inset half_m2_x half_m2_y
    global strip_inset half_m3 m3_space dnwell_ring gate_stack_lift
    set lower {}
    set upper {}
    set bar_vias {}
    set bars {}
    set ties {}
    foreach g $groups {
        lassign [lindex [dict get $g rings] 0] ring_type body ring_box
        set ring_y [lindex $ring_box 1]
        set upward_nets {}
        foreach item [dict get $g devices] {
            if {[dict get $proto([dict get $item key]) kind] eq "resistor"} {
                lappend upward_nets [dict get $item d]
            }
        }
        foreach item [dict get $g devices] {
            set p $proto([dict get $item key])
            if {[dict get $p kind] ne "mos"} {
                foreach t [passive_terminals $item $p $upward_nets] {
                    lappend [lindex $t 0] [lrange $t 1 end]
                }
                continue
            }
            lassign [dict get $p diff] dx1 dy1 dx2 dy2
            lassign [dict get $p pads] gx1 gy1 gx2 gy2
            set pitch [dict get $p pitch]
            set fingers [dict get $item fingers]
            set dx [dict get $item dx]
            set strip0 [expr {$dx + $dx1 + $strip_inset}]
            set y_source [expr {$dy1 + $half_m3}]
            set y_drain [expr {$y_source + $bar_pitch}]

            # On a short or narrow finger the stacks move apart, and down
            # from the gate stack, to keep metal 3 spacing. Each still lands
            # on its strip.
            set spread 0
            if {$fingers == 1 && [dict get $item s] ne $body && [dict get $item d] ne $body} {
                set spread [expr {max(0, (2 * $half_m3 + $m3_space - $pitch + 1) / 2)}]
            }
            set y_stack $y_source
            if {[gate_tie $item] eq ""} {
                set y_stack [expr {min($y_source, $gy1 + $gate_stack_lift - 2 * $half_m3 - $m3_space)}]
            }

            if {$fingers == 1 || $dy2 - $dy1 < $bar_min_height} {
                for {set k 0} {$k <= $fingers} {incr k} {
                    set net [dict get $item [expr {$k % 2 ? "d" : "s"}]]
                    set x [expr {$strip0 + $k * $pitch}]
                    if {$fingers == 1 && $net eq $body} {
                        lappend ties [list $x $ring_y $y_source]
                    } else {
                        lappend lower [list [expr {$x + ($k ? $spread : -$spread)}] $y_stack $net]
                    }
                }
            } else {
                set last_drain [expr {$fingers % 2 ? $fingers : $fingers - 1}]
                set last_source [expr {$fingers % 2 ? $fingers - 1 : $fingers}]
                lappend bars [list [expr {$strip0 - $half_m2_x}] [expr {$strip0 + $last_source * $pitch + $half_m2_x}] $y_source]
                lappend bars [list [expr {$strip0 + $pitch - $half_m2_x}] [expr {$strip0 + $last_drain * $pitch + $half_m2_x}] $y_drain]
                for {set k 0} {$k <= $fingers} {incr k} {
                    set x [expr {$strip0 + $k * $pitch}]
                    if {$k % 2 == 0} {
                        if {$k % $source_strap_step == 0} {
                            lappend lower [list $x $y_source [dict get $item s]]
                        } else {
                            lappend bar_vias [list $x $y_source]
                        }
                    } elseif {$k % $source_strap_step == 3 || ($k == 1 && $fingers < 3)} {
                        lappend lower [list $x $y_drain [dict get $item d]]
                    } else {
                        lappend bar_vias [list $x $y_drain]
                    }
                }
            }

            if {[gate_tie $item] ne ""} { continue }
            set count 0
            for {set k 0} {$k < $fingers} {incr k} {
                if {$k % $gate_strap_step != ($fingers > 1 ? 1 : 0)} { continue }
                set x [expr {$strip0 + $k * $pitch + $pitch / 2}]
                lappend upper [list $x [expr {$gy1 + $gate_stack_lift}] [dict get $item g]]
                incr count
            }
            if {$count == 0} {
                lappend upper [list [expr {$strip0 + $pitch / 2}] [expr {$gy1 + $gate_stack_lift}] [dict get $item g]]
            }
        }
        foreach r [dict get $g rings] {
            lassign $r rtype net rbox
            lassign $rbox b1 b2 b3 b4
            if {$rtype eq "dnwell"} {
                set b1 [expr {$b1 - $dnwell_ring}]
                set b2 [expr {$b2 - $dnwell_ring}]
                set b3 [expr {$b3 + $dnwell_ring}]
            }
            lappend lower [list [expr {$b1 + $pin_inset}] $b2 $net]
            lappend lower [list [expr {$b3 - $pin_inset}] $b2 $net]
        }
    }
    return [list $lower $upper $bar_vias $bars $ties]
}

# Track slots of a channel in order, with a free slot ("") on each side of a
# spaced net
proc track_slots {nets} {
    global spaced_nets
    set slots {}
    foreach net $nets {
        if {$net in $spaced_nets} { lappend slots "" $net "" } else { lappend slots $net }
    }
    return $slots
}

# Nets of a channel in track order, nearest first
proc track_order {terminals} {
    global short_nets supply_net ground_net
    set nets {}
    foreach t [lsort -integer -index 0 $terminals] {
        set net [lindex $t 2]
        if {$net ni $nets} { lappend nets $net }
    }
    set ordered {}
    foreach net $short_nets { if {$net in $nets} { lappend ordered $net } }
    foreach net $nets {
        if {$net ni $ordered && $net ni [list $supply_net $ground_net]} { lappend ordered $net }
    }
    foreach net [list $ground_net $supply_net] { if {$net in $nets} { lappend ordered $net } }
    return $ordered
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

set rows {}
foreach {row_name groups} $floorplan {
    set placed [place_row $groups]
    lassign [row_terminals $placed] lower upper bar_vias bars ties
    set bottom 1000000
    set top -1000000
    set has_deep 0
    foreach g $placed {
        lassign [dict get $g outer] o1 o2 o3 o4
        set bottom [expr {min($bottom, $o2)}]
        set top [expr {max($top, $o4)}]
        if {[dict get $g kind] eq "isolated"} { set has_deep 1 }
    }
    lappend rows [dict create name $row_name groups $placed lower $lower upper $upper \
                      bar_vias $bar_vias bars $bars ties $ties \
                      lower_nets [track_order $lower] upper_nets [track_order $upper] \
                      bottom $bottom top $top deep $has_deep]
}

# Stack rows and channels from the bottom up. A channel's tracks are {net y}.
set y [expr {$track_width / 2}]
set previous_top {}
set previous_deep 0
set placed_rows {}
foreach row $rows {
    set lower_tracks {}
    set slots [track_slots [dict get $row lower_nets]]
    set count [llength $slots]
    set near [expr {$y + ($count - 1) * $track_pitch}]
    if {$count == 0} { set near [expr {$y - $track_pitch}] }
    foreach net $slots {
        if {$net ne ""} { lappend lower_tracks [list $net $near] }
        set near [expr {$near - $track_pitch}]
    }
    set outer_bottom [expr {$y + ($count - 1) * $track_pitch + $track_clearance}]
    if {$previous_top ne ""} {
        set gap [expr {($previous_deep || [dict get $row deep]) ? $row_dnwell_gap : $row_well_gap}]
        if {$outer_bottom < $previous_top + $gap} {
            set shift [expr {$previous_top + $gap - $outer_bottom}]
            set outer_bottom [expr {$outer_bottom + $shift}]
            set moved {}
            foreach t $lower_tracks { lappend moved [list [lindex $t 0] [expr {[lindex $t 1] + $shift}]] }
            set lower_tracks $moved
        }
    }
    set base [expr {$outer_bottom - [dict get $row bottom]}]
    set outer_top [expr {$base + [dict get $row top]}]
    set upper_tracks {}
    set far [expr {$outer_top + $track_clearance}]
    foreach net [track_slots [dict get $row upper_nets]] {
        if {$net ne ""} { lappend upper_tracks [list $net $far] }
        set far [expr {$far + $track_pitch}]
    }
    dict set row base $base
    dict set row lower_tracks $lower_tracks
    dict set row upper_tracks $upper_tracks
    lappend placed_rows $row
    set y [expr {$far - $track_pitch + $channel_gap + $track_width}]
    set previous_top $outer_top
    set previous_deep [dict get $row deep]
}
set rows $placed_rows

# ------------------------------------------------------------------------------
# Straps and tracks
# ------------------------------------------------------------------------------

# Shapes are {x1 y1 x2 y2 net kind}, kept per layer for the trunk search
set m3_shapes {}
set m4_shapes {}
set straps {}
set net_tracks [dict create]
foreach row $rows {
    set base [dict get $row base]
    foreach side {lower upper} {
        set track_y [dict create]
        foreach t [dict get $row ${side}_tracks] { dict set track_y [lindex $t 0] [lindex $t 1] }
        set spans [dict create]
        foreach t [dict get $row $side] {
            lassign $t x ty net layer tab_end
            set y1 [expr {$base + $ty}]
            set y2 [dict get $track_y $net]
            if {$tab_end ne ""} { set tab_end [expr {$base + $tab_end}] }
            lappend straps [list $x $y1 $y2 $net $layer $tab_end]
            set half [expr {$layer eq "m4" ? $tab_half : $half_m3}]
            lappend m3_shapes [list [expr {$x - $half}] [expr {min($y1, $y2) - $half}] \
                                   [expr {$x + $half}] [expr {max($y1, $y2) + $half}] $net strap]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] a b
                dict set spans $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
        dict for {net ty} $track_y {
            dict lappend net_tracks $net [concat $ty [dict get $spans $net]]
        }
    }
}

# Capacitors block trunks
foreach row $rows {
    set base [dict get $row base]
    foreach g [dict get $row groups] {
        foreach item [dict get $g devices] {
            set p $proto([dict get $item key])
            if {[dict get $p kind] ne "capacitor"} { continue }
            lassign [dict get $p extent] x1 y1 x2 y2
            set dx [dict get $item dx]
            lappend m4_shapes [list [expr {$x1 + $dx}] [expr {$y1 + $base}] [expr {$x2 + $dx}] [expr {$y2 + $base}] {}]
        }
    }
}

# ------------------------------------------------------------------------------
# Trunks between channels
# ------------------------------------------------------------------------------

proc merge_intervals {intervals} {
    set merged {}
    foreach iv [lsort -integer -index 0 $intervals] {
        lassign $iv a b
        if {[llength $merged] && $a <= [lindex $merged end 1]} {
            lset merged end 1 [expr {max([lindex $merged end 1], $b)}]
        } else {
            lappend merged [list $a $b]
        }
    }
    return $merged
}

proc is_free {x forbidden} {
    foreach iv $forbidden {
        if {$x > [lindex $iv 0] && $x < [lindex $iv 1]} { return 0 }
    }
    return 1
}

# Nearest x to the wanted one that lies outside every forbidden interval
proc free_x {wanted forbidden} {
    set merged [merge_intervals $forbidden]
    if {[is_free $wanted $merged]} { return $wanted }
    set below $wanted
    set above $wanted
    foreach iv $merged {
        lassign $iv a b
        if {$wanted > $a && $wanted < $b} { set below $a; set above $b }
    }
    if {$wanted - $below <= $above - $wanted} { return $below }
    return $above
}

# Forbidden x intervals for a trunk from y1 to y2 with pads on both ends
proc trunk_forbidden {net y1 y2 same_net} {
    global m3_shapes m4_shapes pad_m3 m3_space trunk_width m4_space
    set forbidden {}
    set reach [expr {$pad_m3 / 2 + $m3_space}]
    foreach shape $m3_shapes {
        lassign $shape x1 sy1 x2 sy2 owner kind
        if {$owner eq $net && $kind eq "pad" && !$same_net} { continue }
        foreach ty [list $y1 $y2] {
            if {$sy2 > $ty - $reach && $sy1 < $ty + $reach} {
                lappend forbidden [list [expr {$x1 - $reach}] [expr {$x2 + $reach}]]
            }
        }
    }
    set reach [expr {$trunk_width / 2 + $m4_space}]
    foreach shape $m4_shapes {
        lassign $shape x1 sy1 x2 sy2 owner
        if {$owner eq $net && !$same_net} { continue }
        if {$sy2 > $y1 - $reach && $sy1 < $y2 + $reach} {
            lappend forbidden [list [expr {$x1 - $reach}] [expr {$x2 + $reach}]]
        }
    }
    return $forbidden
}

# Forbidden x intervals for a trunk that must stay off every well it passes
proc well_forbidden {y1 y2} {
    global rows trunk_width outside_gap
    set forbidden {}
    set reach [expr {$trunk_width / 2 + $outside_gap}]
    foreach row $rows {
        set base [dict get $row base]
        if {$base + [dict get $row top] < $y1 || $base + [dict get $row bottom] > $y2} { continue }
        foreach g [dict get $row groups] {
            lassign [dict get $g outer] o1 o2 o3 o4
            lappend forbidden [list [expr {$o1 - $reach}] [expr {$o3 + $reach}]]
        }
    }
    return $forbidden
}

# Each net's tracks are joined in order, lowest first, by a metal 4 segment
# placed where both tracks have room for a landing pad.
set segments {}
set reach [dict create]
dict for {net tracks} $net_tracks {
    foreach t $tracks { dict set reach "$net [lindex $t 0]" [lrange $t 1 2] }
}
set reuse_bonus [um 2.0]
foreach net [lsort [dict keys $net_tracks]] {
    set tracks [lsort -integer -index 0 [dict get $net_tracks $net]]
    set previous_x {}
    for {set i 0} {$i < [llength $tracks] - 1} {incr i} {
        lassign [lindex $tracks $i] y1 a1 b1
        lassign [lindex $tracks [expr {$i + 1}]] y2 a2 b2
        set low [expr {max($a1, $a2)}]
        set high [expr {min($b1, $b2)}]
        set wanted [expr {($low + $high) / 2}]
        set wells {}
        if {$net in $outside_nets} { set wells [well_forbidden $y1 $y2] }
        set x [free_x $wanted [concat [trunk_forbidden $net $y1 $y2 1] $wells]]
        if {$previous_x ne "" && [is_free $previous_x [concat [trunk_forbidden $net $y1 $y2 0] $wells]]
            && abs($previous_x - $wanted) <= abs($x - $wanted) + $reuse_bonus} {
            set x $previous_x
        }
        set previous_x $x
        lappend segments [list $x $y1 $y2 $net]
        lappend m4_shapes [list [expr {$x - $trunk_width / 2}] [expr {$y1 - $trunk_width / 2}] \
                               [expr {$x + $trunk_width / 2}] [expr {$y2 + $trunk_width / 2}] $net]
        foreach ty [list $y1 $y2] {
            lappend m3_shapes [list [expr {$x - $pad_m3 / 2}] [expr {$ty - $pad_m3 / 2}] \
                                   [expr {$x + $pad_m3 / 2}] [expr {$ty + $pad_m3 / 2}] $net pad]
            lassign [dict get $reach "$net $ty"] a b
            dict set reach "$net $ty" [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        }
    }
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1_pad {x y} {
    global half_via1 half_m1_y
    rect metal1 [expr {$x - $half_via1}] [expr {$y - $half_m1_y}] [expr {$x + $half_via1}] [expr {$y + $half_m1_y}]
    square via1 $x $y $half_via1
}

proc via_stack {x y} {
    global half_via2 half_m2_x half_m2_y half_m3
    via1_pad $x $y
    rect metal2 [expr {$x - $half_m2_x}] [expr {$y - $half_m2_y}] [expr {$x + $half_m2_x}] [expr {$y + $half_m2_y}]
    square metal3 $x $y $half_m3
    square via2 $x $y $half_via2
}

load $cell_name
snap internal
drc off

# Devices, gate bars and source and drain bars
foreach row $rows {
    set base [dict get $row base]
    foreach g [dict get $row groups] {
        foreach item [dict get $g devices] {
            set p $proto([dict get $item key])
            lassign [dict get $p cell] c1 c2 c3 c4
            set dx [dict get $item dx]
            box values [expr {$c1 + $dx}] [expr {$c2 + $base}] [expr {$c1 + $dx}] [expr {$c2 + $base}]
            getcell [dict get $p def]
            if {[dict get $p kind] ne "mos"} { continue }
            lassign [dict get $p pads] gx1 gy1 gx2 gy2
            lassign [dict get $p diff] dx1 dy1 dx2 dy2
            set bar_top [expr {max($gy2, $gy1 + $gate_bar_height)}]
            set x1 [expr {min($gx1, ($gx1 + $gx2) / 2 - $half_via1)}]
            set x2 [expr {max($gx2, ($gx1 + $gx2) / 2 + $half_via1)}]
            switch [gate_tie $item] {
                source  { set strip [expr {$dx1 + $strip_inset}]; set x1 [expr {$strip - $strip_half}] }
                drain   { set strip [expr {$dx2 - $strip_inset}]; set x2 [expr {$strip + $strip_half}] }
                default { set strip {} }
            }
            rect metal1 [expr {$x1 + $dx}] [expr {$gy1 + $base}] [expr {$x2 + $dx}] [expr {$bar_top + $base}]
            if {$strip ne ""} {
                rect metal1 [expr {$strip - $strip_half + $dx}] [expr {$dy2 + $base}] \
                    [expr {$strip + $strip_half + $dx}] [expr {$bar_top + $base}]
            }
        }
    }
    foreach bar [dict get $row bars] {
        lassign $bar x1 x2 y
        rect metal2 $x1 [expr {$y + $base - $half_m2_y}] $x2 [expr {$y + $base + $half_m2_y}]
    }
    foreach spot [dict get $row bar_vias] {
        lassign $spot x y
        via1_pad $x [expr {$y + $base}]
    }
    foreach tie [dict get $row ties] {
        lassign $tie x y1 y2
        rect metal1 [expr {$x - $strip_half}] [expr {$y1 + $base}] [expr {$x + $strip_half}] [expr {$y2 + $base}]
    }
}

# Rings from the PDK's well and tap generators
foreach row $rows {
    set base [dict get $row base]
    foreach g [dict get $row groups] {
        foreach r [dict get $g rings] {
            lassign $r rtype net rbox
            lassign $rbox b1 b2 b3 b4
            box values $b1 [expr {$b2 + $base}] $b3 [expr {$b4 + $base}]
            switch $rtype {
                psd    { sky130::subconn_guard_draw }
                nsd    { sky130::nwell_draw }
                dnwell {
                    sky130::deep_nwell_draw
                    set b1 [expr {$b1 - $dnwell_ring}]
                    set b2 [expr {$b2 - $dnwell_ring}]
                    set b3 [expr {$b3 + $dnwell_ring}]
                }
            }
            # Metal along the lower side carries the ring to its pins
            set y [expr {$b2 + $base}]
            rect metal1 [expr {$b1 - 30}] [expr {$y - 23}] [expr {$b3 + 30}] [expr {$y + 23}]
            rect mcon [expr {$b1 + 60}] [expr {$y - 17}] [expr {$b3 - 60}] [expr {$y + 17}]
        }
    }
}

# Stacks and straps
foreach s $straps {
    lassign $s x y1 y2 net layer tab_end
    switch $layer {
        m3 {}
        m4 {
            rect metal4 [expr {$x - $tab_half}] [expr {min($y1, $tab_end) - $tab_half}] \
                [expr {$x + $tab_half}] [expr {max($y1, $tab_end) + $tab_half}]
            square via3 $x $y1 $half_via3
            square metal3 $x $y1 $tab_half
        }
        default { via_stack $x $y1 }
    }
    rect metal3 [expr {$x - $half_m3}] [expr {min($y1, $y2) - $half_m3}] [expr {$x + $half_m3}] [expr {max($y1, $y2) + $half_m3}]
    square via2 $x $y2 $half_via2
}

# Tracks, stretched to their trunks
set label_spot [dict create]
foreach key [lsort -index 1 -integer [dict keys $reach]] {
    lassign $key net ty
    lassign [dict get $reach $key] a b
    set a [expr {$a - $track_overhang}]
    set b [expr {max($b + $track_overhang, $a + $track_min)}]
    rect metal2 $a [expr {$ty - $track_width / 2}] $b [expr {$ty + $track_width / 2}]
    if {![dict exists $label_spot $net]} { dict set label_spot $net [list $a $ty $b] }
}

foreach seg $segments {
    lassign $seg x y1 y2 net
    set half [expr {$trunk_width / 2}]
    rect metal4 [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
    foreach ty [list $y1 $y2] {
        square metal3 $x $ty [expr {$pad_m3 / 2}]
        square via2 $x $ty $half_via2
        square via3 $x $ty $half_via3
    }
}

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

# Each port's track runs out to the edge named in port_sides, where it is
# labelled, so that the port faces the block that it connects to.
select top cell
lassign [box values] cell_x1 cell_y1 cell_x2 cell_y2
set index 1
foreach net $ports {
    if {![dict exists $label_spot $net]} { error "port $net has no track" }
    if {![dict exists $port_sides $net]} { error "port $net has no side" }
    lassign [dict get $label_spot $net] a ty b
    set y1 [expr {$ty - $track_width / 2}]
    set y2 [expr {$ty + $track_width / 2}]
    switch [dict get $port_sides $net] {
        left {
            rect metal2 $cell_x1 $y1 $a $y2
            box values $cell_x1 $y1 [expr {$cell_x1 + $track_min}] $y2
        }
        right {
            rect metal2 $b $y1 $cell_x2 $y2
            box values [expr {$cell_x2 - $track_min}] $y1 $cell_x2 $y2
        }
        default { error "port $net has side [dict get $port_sides $net], not left or right" }
    }
    label $net c metal2
    port make $index
    incr index
}

# Inner nets that the benches find by name
foreach net $named_nets {
    if {![dict exists $label_spot $net]} { error "net $net has no track" }
    lassign [dict get $label_spot $net] x ty
    box values $x [expr {$ty - $track_width / 2}] [expr {$x + $track_min}] [expr {$ty + $track_width / 2}]
    label $net c metal2
}

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "%s: %.2f x %.2f um" $cell_name [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]

file mkdir $out_dir
cellname delete proto_scratch
gds write [file join $out_dir $cell_name.gds]
