# Draws the rail-to-rail conveyor ccii from the kit's device generators into build/layout/.

# NETLIST
# Sizes come from the schematic, so a change of W, L or resistor length there follows here.
# layout/ccii_vi.tcl sets its own cell, folder and floor plan and then runs this script.

set root [pwd]
if {![info exists cell]} {set cell ccii}
if {![info exists outdir]} {set outdir [file join $root build layout]}
set netlist [file join $root circuits $cell.spice]
file mkdir $outdir
foreach old [glob -nocomplain -directory $outdir *.mag *.gds] {file delete $old}

proc read_netlist {path cell} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set lines {}
    foreach line [split $text \n] {
        set line [string trim [lindex [split $line \$] 0]]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set inside 0
    set ports {}
    set devices [dict create]
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] == 0 || [string index $line 0] eq "*"} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set ports [lrange $words 2 end]
            continue
        }
        if {$first eq ".ends"} {set inside 0}
        if {!$inside || [string index $first 0] ne "x"} continue
        set nets {}
        set model ""
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[string match -nocase "*=*" $word]} {
                lassign [split $word =] key value
                dict set params [string tolower $key] $value
            } elseif {[string match "sky130_fd_pr__*" $word]} {
                set model $word
            } elseif {$model eq ""} {
                lappend nets $word
            }
        }
        dict set devices [lindex $words 0] [dict create nets $nets model $model params $params]
    }
    return [list $ports $devices]
}

lassign [read_netlist $netlist $cell] ports devices

proc kind_of {model} {
    if {[string match "*__nfet*" $model]} {return nmos}
    if {[string match "*__pfet*" $model]} {return pmos}
    if {[string match "*__res_*" $model]} {return res}
    if {[string match "*__cap_mim*" $model]} {return cap}
    error "no layout rule for $model"
}

# FLOORPLAN
# Each group is one guard ring, and groups are stacked bottom to top in the order listed. Rows are
# listed bottom to top by instance name, one entry a unit, and "dummy" is a unit shorted to the
# group's rail. A device drawn as n units gets W/n each. Devices that no row names go where the
# group lists EXTRA (ten to a row), so the cell stays complete, and the resistors go where the
# vss group lists RESISTORS.
# The folding stage sits on both sides of the compensation capacitors, with the X rows next to it,
# which keeps the high-impedance nets fao, fbo, far, fbr, lt, lb, gp and gn short.
# The PMOS input pair gets two units a device, not four, because 3.75 um units simulate with about
# 5 % more transconductance than the schematic's 15 um device and cost the conveyor loop 1.4 degrees.

if {![info exists groups]} {
set groups {
    {nmos vss {
        {dummy XMMNIC XMMNOC XMMNOC XMMNIC XMMNIC XMMNOC XMMNOC XMMNIC dummy}
        {dummy XMMNI XMMNO XMMNO XMMNI XMMNI XMMNO XMMNO XMMNI dummy}
        {dummy XMRB1 XMRB1 XMRB1 XMRB1 dummy}
        EXTRA
        {dummy XMXNC XMZPNC XMZNNC XMZNNC XMZPNC XMXNC XMXNC XMZPNC XMZNNC XMZNNC XMZPNC XMXNC dummy}
        {dummy XMXN XMZPN XMZNN XMZNN XMZPN XMXN XMXN XMZPN XMZNN XMZNN XMZPN XMXN dummy}
        RESISTORS
        {XMB1 XMB2 XMB2 XMB1}
        {XMBC1a XMBC2a XMAN XMFN XMBC2b XMBC1b}
        {XMN1 XMN2 XMN2 XMN1 XMN2 XMN1 XMN1 XMN2}
    }}
    capacitors
    {pmos tp {
        {XMP1 XMP2 XMP2 XMP1}
    }}
    {pmos vdd {
        {XMTC1a XMTC2a XMAP XMFP XMTC2b XMTC1b}
        {XMT1a XMT2a XMTD XMT2b XMT1b}
        {dummy XMXP XMZPP XMZNP XMZNP XMZPP XMXP XMXP XMZPP XMZNP XMZNP XMZPP XMXP dummy}
        {dummy XMXPC XMZPPC XMZNPC XMZNPC XMZPPC XMXPC XMXPC XMZPPC XMZNPC XMZNPC XMZPPC XMXPC dummy}
        EXTRA
        {dummy XMRA1 XMRA1 XMRA1 XMRA1 dummy}
        {XMRA2 XMRA2 XMRA2 XMRA2 XMRA2}
        {dummy XMMPI XMMPO XMMPO XMMPI XMMPI XMMPO XMMPO XMMPI dummy}
        {dummy XMMPIC XMMPOC XMMPOC XMMPIC XMMPIC XMMPOC XMMPOC XMMPIC dummy}
    }}
}
}

set row_limit 10            ;# devices in one extra row
set unit_gap 1.0            ;# between device boxes
set track_pitch 1.2
set track_width 0.5
set ring_margin 2.0
set group_gap 4.0
set band_gap 20.0           ;# between capacitor arrays, room for the local spines

# Extra rows
set listed [dict create]
foreach group $groups {
    foreach row [lindex $group 2] {
        foreach name $row {
            if {$name ni {EXTRA RESISTORS}} {dict incr listed $name}
        }
    }
}
set extra [dict create]
set resistors {}
set capacitors {}
dict for {name device} $devices {
    if {[dict exists $listed $name]} continue
    set kind [kind_of [dict get $device model]]
    switch $kind {
        nmos - pmos {
            set key "$kind [lindex [dict get $device nets] 3]"
            dict lappend extra $key $name
        }
        res {lappend resistors $name}
        cap {lappend capacitors $name}
    }
}

proc split_rows {names} {
    global row_limit
    set rows {}
    for {set i 0} {$i < [llength $names]} {incr i $row_limit} {
        lappend rows [lrange $names $i [expr {$i + $row_limit - 1}]]
    }
    return $rows
}

set new_groups {}
foreach group $groups {
    if {$group eq "capacitors"} {
        lappend new_groups $group
        continue
    }
    lassign $group kind bulk rows
    set key "$kind $bulk"
    set extra_rows {}
    if {[dict exists $extra $key]} {
        set extra_rows [split_rows [lsort -dictionary [dict get $extra $key]]]
        dict unset extra $key
    }
    set resistor_rows {}
    if {$kind eq "nmos" && $bulk eq "vss" && [llength $resistors] > 0} {
        set resistor_rows [list [concat RESISTORS [lsort -dictionary $resistors]]]
        set resistors {}
    }
    set placed {}
    foreach row $rows {
        switch -- $row {
            EXTRA {lappend placed {*}$extra_rows; set extra_rows {}}
            RESISTORS {lappend placed {*}$resistor_rows; set resistor_rows {}}
            default {lappend placed $row}
        }
    }
    lappend new_groups [list $kind $bulk [concat $placed $extra_rows $resistor_rows]]
}
dict for {key names} $extra {
    lappend new_groups [list {*}$key [split_rows $names]]
}
set groups $new_groups

# Capacitor arrays
# Instances with the same plates and size become one generator array, whose units the
# generator joins plate to plate. A unit larger than 30 um a side is split into equal units.
set arrays [dict create]
foreach name [lsort -dictionary $capacitors] {
    set device [dict get $devices $name]
    set params [dict get $device params]
    set key [list {*}[lrange [dict get $device nets] 0 1] [dict get $params w] [dict get $params l]]
    dict lappend arrays $key $name
}

# DRAWING HELPERS

proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1_at {x y} {
    paint_rect m2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    paint_rect m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    paint_rect m2 [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
    paint_rect m3 [expr {$x - 0.21}] [expr {$y - 0.185}] [expr {$x + 0.21}] [expr {$y + 0.185}]
    paint_rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3_at {x y} {
    paint_rect m4 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    paint_rect m3 [expr {$x - 0.23}] [expr {$y - 0.18}] [expr {$x + 0.23}] [expr {$y + 0.18}]
    paint_rect via3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

# Places a generator cell with its lower left corner at x y and returns its box in um.
proc place {cell x y args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell $cell {*}$args
    set name [lindex $args 0]
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {round($x * 200.0) - $x1}]
    set dy [expr {round($y * 200.0) - $y1}]
    if {$dx > 0} {move e ${dx}i} elseif {$dx < 0} {move w [expr {-$dx}]i}
    if {$dy > 0} {move n ${dy}i} elseif {$dy < 0} {move s [expr {-$dy}]i}
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
}

# Terminals are {net x y side layer}: side is up (to the channel above the row) or down,
# layer is m1 (via1 and a metal2 stub) or m4 (a metal4 stub).
proc mos_unit {name kind w l nets x y} {
    lassign $nets drain gate source
    set model [expr {$kind eq "nmos" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
    if {[llength $nets] > 4} {set model [lindex $nets 4]}
    set box [place sky130::$model $x $y $name w $w l $l nf 1 guard 0 topc 0 botc 1]
    lassign $box x1 y1 x2 y2
    # The pfet cell box carries the generator's own well, 0.18 um beyond the diffusion.
    if {$kind eq "nmos"} {
        set margin 0.0
        set poly_bottom $y1
        set poly_top $y2
        set diff_bottom [expr {$poly_bottom + 0.44}]
    } else {
        set margin 0.18
        set poly_bottom [expr {$y1 + 0.015}]
        set poly_top [expr {$y2 - 0.18}]
        set diff_bottom [expr {$poly_bottom + 0.485}]
    }
    set diff_top [expr {$poly_top - 0.13}]
    set strip_y [expr {max($diff_top - 0.18, $diff_bottom + 0.18)}]
    set gate_y [expr {$poly_bottom + 0.165}]
    set terminals [list \
        [list $drain [expr {$x1 + $margin + 0.145}] $strip_y up m1] \
        [list $source [expr {$x2 - $margin - 0.145}] $strip_y up m1] \
        [list $gate [expr {($x1 + $x2) / 2.0}] $gate_y down m1]]
    return [list $box $terminals]
}

proc res_unit {name model length nets x y} {
    # Segments near 20 um, an even count so that both heads sit at the bottom.
    set segments [expr {2 * max(1, int(ceil($length / 40.0)))}]
    # Magic counts each bend and the heads into the length, so the straight parts are corrected by
    # what it adds, measured on this generator: 1.07 um plus 0.13 um a segment for res_xhigh_po,
    # and -4.245 um plus 0.1225 um a segment for res_high_po.
    if {[string match "*res_high_po*" $model]} {
        set segment [format %.2f [expr {($length + 4.245 - 0.1225 * $segments) / double($segments)}]]
    } else {
        set segment [format %.2f [expr {($length - 1.07 - 0.13 * $segments) / double($segments)}]]
    }
    set box [place sky130::$model $x $y $name l $segment nx $segments snake 1 guard 0]
    lassign $box x1 y1 x2 y2
    set terminals {}
    foreach net [lrange $nets 0 1] head [list [expr {$x1 + 0.175}] [expr {$x2 - 0.175}]] {
        paint_rect m1 [expr {$head - 0.145}] [expr {$y1 + 0.15}] [expr {$head + 0.145}] [expr {$y1 + 2.01}]
        paint_rect viali [expr {$head - 0.085}] [expr {$y1 + 0.2}] [expr {$head + 0.085}] [expr {$y1 + 1.96}]
        lappend terminals [list $net $head [expr {$y1 + 0.6}] down m1]
    }
    return [list $box $terminals]
}

proc cap_array {name top bottom w l count x y} {
    set split [expr {int(ceil(max($w, $l) / 30.0))}]
    set w [expr {double($w) / $split}]
    set l [expr {double($l) / $split}]
    set units [expr {$count * $split * $split}]
    set columns [expr {int(ceil(sqrt($units)))}]
    while {$units % $columns} {incr columns}
    set rows [expr {$units / $columns}]
    set box [place sky130::sky130_fd_pr__cap_mim_m3_1 $x $y $name w $w l $l nx $columns ny $rows]
    lassign $box x1 y1 x2 y2
    # The generator joins the units of a column only, so every column is tapped. Its plate
    # taps reach the array's top edge on metal4, at the generator's column pitch of w + 3.06 um.
    set terminals {}
    for {set column 0} {$column < $columns} {incr column} {
        set left [expr {$x1 + $column * ($w + 3.06)}]
        lappend terminals [list $top [expr {$left + 0.2 + $w / 2.0}] [expr {$y2 - 0.1}] up m4]
        lappend terminals [list $bottom [expr {$left + $w + 1.6}] [expr {$y2 - 0.1}] up m4]
    }
    return [list $box $terminals]
}

# Lays out one channel of tracks, one a net, from y upwards; returns the track heights and the top.
proc channel {nets y} {
    global track_pitch
    set tracks [dict create]
    set position [expr {$y + 0.8}]
    foreach net $nets {
        dict set tracks $net $position
        set position [expr {$position + $track_pitch}]
    }
    return [list $tracks [expr {$position - $track_pitch + 0.8}]]
}

# PLACEMENT AND LOCAL ROUTING

cd $outdir
load $cell
box 0 0 0 0
set channels {}             ;# {tracks terminals}
set rings {}                ;# {kind net x1 y1 x2 y2}
set right_edge 0.0
set y 0.0
set unit_count 0

proc next_name {prefix} {
    global unit_count
    incr unit_count
    return "${prefix}_$unit_count"
}

proc unit_size {name devices listed} {
    set params [dict get $devices $name params]
    set count [expr {[dict exists $listed $name] ? [dict get $listed $name] : 1}]
    set w [expr {[dict get $params w] / double($count)}]
    return [list [format %.4g $w] [dict get $params l]]
}

proc side_nets {terminals side} {
    set nets {}
    foreach terminal $terminals {
        lassign $terminal net x y where
        if {$where eq $side && $net ni $nets} {lappend nets $net}
    }
    return $nets
}

# Capacitor band
# The arrays and their metal4 stubs are kept out of the way of the metal4 spines.
set keepouts {}             ;# {x1 y1 x2 y2}
proc capacitor_band {y} {
    global arrays channels right_edge keepouts band_gap group_gap
    set x 0.0
    set terminals {}
    set band_top $y
    set boxes {}
    set index 0
    dict for {key names} $arrays {
        lassign $key top bottom w l
        set array [cap_array CAP_[incr index] $top $bottom $w $l [llength $names] $x $y]
        lassign $array box array_terminals
        lappend terminals {*}$array_terminals
        lappend boxes $box
        set x [expr {[lindex $box 2] + $band_gap}]
        set band_top [expr {max($band_top, [lindex $box 3])}]
    }
    if {[llength $terminals] == 0} {return $y}
    lassign [channel [side_nets $terminals up] [expr {$band_top + 0.5}]] cap_tracks top
    lappend channels [list $cap_tracks [side_nets $terminals up] $terminals up]
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        lappend keepouts [list $x1 $y1 $x2 $top]
    }
    set right_edge [expr {max($right_edge, $x - $band_gap)}]
    return [expr {$top + $group_gap}]
}

foreach group $groups {
    if {$group eq "capacitors"} {
        set y [capacitor_band $y]
        continue
    }
    lassign $group kind bulk rows
    set group_bottom $y
    set strips {}
    set y [expr {$y + $ring_margin}]
    set group_right 0.0
    foreach row $rows {
        # Every net that the row needs is known before the row is drawn, so the
        # channel below is sized first and the devices go on top of it.
        set plan {}
        if {[lindex $row 0] eq "RESISTORS"} {
            foreach name [lrange $row 1 end] {
                lappend plan [list res $name [dict get $devices $name nets]]
            }
        } else {
            set index 0
            foreach name $row {
                if {$name eq "dummy"} {
                    set neighbour [lindex $row [expr {$index == 0 ? 1 : $index - 1}]]
                    lassign [unit_size $neighbour $devices $listed] w l
                    lappend plan [list dummy $w $l [list $bulk $bulk $bulk $bulk]]
                } else {
                    set device [dict get $devices $name]
                    lassign [unit_size $name $devices $listed] w l
                    set nets [dict get $device nets]
                    set model [dict get $device model]
                    if {[string match "*_lvt" $model]} {lappend nets $model}
                    lappend plan [list mos $name $w $l $nets]
                }
                incr index
            }
        }
        set below {}
        foreach item $plan {
            switch [lindex $item 0] {
                res {set new [lrange [lindex $item 2] 0 1]}
                default {set new [lindex [lindex $item end] 1]}
            }
            foreach net $new {if {$net ni $below} {lappend below $net}}
        }
        # Tap strips just below and above every row hold each diffusion well inside the latch-up distance.
        lassign [channel $below $y] below_tracks row_y
        lappend strips [expr {$row_y + 0.6}]
        set row_y [expr {$row_y + 1.5}]
        set x 0.0
        set terminals {}
        set row_top $row_y
        foreach item $plan {
            switch [lindex $item 0] {
                mos {
                    lassign $item what name w l nets
                    set unit [mos_unit [next_name $name] $kind $w $l $nets $x $row_y]
                }
                dummy {
                    lassign $item what w l nets
                    set unit [mos_unit [next_name DUMMY] $kind $w $l $nets $x $row_y]
                }
                res {
                    lassign $item what name nets
                    set model [dict get $devices $name model]
                    set length [dict get $devices $name params l]
                    set unit [res_unit [next_name $name] $model $length $nets $x $row_y]
                }
            }
            lassign $unit box unit_terminals
            lappend terminals {*}$unit_terminals
            set x [expr {[lindex $box 2] + $unit_gap}]
            set row_top [expr {max($row_top, [lindex $box 3])}]
        }
        set group_right [expr {max($group_right, $x)}]
        lappend strips [expr {$row_top + 0.9}]
        lassign [channel [side_nets $terminals up] [expr {$row_top + 1.5}]] above_tracks y
        if {[dict size $above_tracks] == 0} {set y [expr {$row_top + 1.5}]}
        lappend channels [list $below_tracks [side_nets $terminals down] $terminals down]
        lappend channels [list $above_tracks [side_nets $terminals up] $terminals up]
    }
    set y [expr {$y + $ring_margin}]
    lappend rings [list $kind $bulk [expr {-$ring_margin}] $group_bottom [expr {$group_right - $unit_gap + $ring_margin}] $y $strips]
    set right_edge [expr {max($right_edge, $group_right + $ring_margin)}]
    set y [expr {$y + $group_gap}]
}
set stack_top $y            ;# y is reused by the terminal loops below

# Stubs from every terminal to its track
foreach entry $channels {
    lassign $entry tracks nets terminals side
    foreach terminal $terminals {
        lassign $terminal net x y where layer
        if {$where ne $side} continue
        set track [dict get $tracks $net]
        if {$layer eq "m1"} {
            paint_rect m2 [expr {$x - 0.13}] [expr {min($y, $track)}] [expr {$x + 0.13}] [expr {max($y, $track)}]
            via1_at $x $y
            via2_at $x $track
        } else {
            paint_rect m4 [expr {$x - 0.25}] [expr {min($y, $track)}] [expr {$x + 0.25}] [expr {max($y, $track)}]
            via3_at $x $track
        }
    }
}

# GUARD RINGS
# A ring sits on the group's box and is tied on metal1 to its net's spine at the right.
foreach ring $rings {
    lassign $ring kind net x1 y1 x2 y2 strips
    box [um $x1] [um $y1] [um $x2] [um $y2]
    if {$kind eq "nmos"} {
        sky130::subconn_guard_draw
        set contact psc
        set diffusion psd
    } else {
        sky130::nwell_draw
        set contact nsc
        set diffusion nsd
    }
    tech unlock *
    foreach strip $strips {
        paint_rect li $x1 [expr {$strip - 0.085}] $x2 [expr {$strip + 0.085}]
        paint_rect $diffusion $x1 [expr {$strip - 0.085}] $x2 [expr {$strip + 0.085}]
        paint_rect $contact [expr {$x1 + 0.3}] [expr {$strip - 0.085}] [expr {$x2 - 0.3}] [expr {$strip + 0.085}]
    }
    tech revert
}

# SPINES
# The guard rings' nets (vdd, vss, tp) get vertical metal2 spines right of the groups, where the
# rings are tied on metal1. Every other port, and every other net that leaves its channel, gets a
# local metal4 spine near its terminals, which crosses the stubs and tracks of other nets freely.
# Each track runs on metal3 to its spine.
set reach [dict create]
set spread [dict create]
set spread_x [dict create]
foreach entry $channels {
    lassign $entry tracks nets terminals side
    foreach net [dict keys $tracks] {
        dict incr reach $net
        dict lappend spread $net [dict get $tracks $net]
    }
    foreach terminal $terminals {
        lassign $terminal net x y where
        if {$where eq $side} {dict lappend spread_x $net $x}
    }
}
set ring_nets {}
foreach ring $rings {lappend ring_nets [lindex $ring 1]}
set spine_nets $ring_nets
set local_nets {}
dict for {net count} $reach {
    if {($count > 1 || $net in $ports) && $net ni $spine_nets} {lappend local_nets $net}
}

# Local spines
# The high-impedance nets are placed first, so they get the places nearest their terminals.
set local_pitch 1.2
set local_width 0.4
set first {gp gn lt lb far fbr fao fbo td x y xs zp zn}
set order {}
foreach net $first {if {$net in $local_nets} {lappend order $net}}
foreach net [lsort -dictionary $local_nets] {if {$net ni $order} {lappend order $net}}
set local_x [dict create]
set local_top [dict create]
set taken {}                ;# {x low high}
proc spine_fits {x low high} {
    global taken keepouts local_pitch
    foreach spine $taken {
        lassign $spine other other_low other_high
        if {$low < $other_high + 1.0 && $high > $other_low - 1.0 && abs($x - $other) < $local_pitch} {return 0}
    }
    foreach box $keepouts {
        lassign $box x1 y1 x2 y2
        if {$low < $y2 + 1.0 && $high > $y1 - 1.0 && $x > $x1 - 1.0 && $x < $x2 + 1.0} {return 0}
    }
    return 1
}
foreach net $order {
    set ys [dict get $spread $net]
    set low [tcl::mathfunc::min {*}$ys]
    set high [expr {max([tcl::mathfunc::max {*}$ys], $low + 1.0)}]
    set xs [lsort -real [dict get $spread_x $net]]
    set wanted [lindex $xs [expr {[llength $xs] / 2}]]
    for {set step 0} {$step < 2000} {incr step} {
        set x [expr {$wanted + ($step % 2 ? 1 : -1) * ($step + 1) / 2 * 0.2}]
        if {$x > 0.5 && $x < $right_edge + 30.0 && [spine_fits $x $low $high]} break
    }
    if {$step == 2000} {error "no room for the spine of $net"}
    dict set local_x $net $x
    lappend taken [list $x $low $high]
    dict set local_top $net $high
    paint_rect m4 [expr {$x - $local_width / 2.0}] [expr {$low - 0.185}] [expr {$x + $local_width / 2.0}] [expr {$high + 0.185}]
}

set field [expr {$right_edge + 3.0}]
foreach spine $taken {set field [expr {max($field, [lindex $spine 0] + 3.0)}]}
set spine_x [dict create]
foreach net $spine_nets {
    dict set spine_x $net $field
    set field [expr {$field + $track_pitch}]
}

set spine_low [dict create]
set spine_high [dict create]
proc extend {net y} {
    global spine_low spine_high
    if {![dict exists $spine_low $net] || $y < [dict get $spine_low $net]} {dict set spine_low $net $y}
    if {![dict exists $spine_high $net] || $y > [dict get $spine_high $net]} {dict set spine_high $net $y}
}

foreach entry $channels {
    lassign $entry tracks nets terminals side
    dict for {net track} $tracks {
        set xs {}
        foreach terminal $terminals {
            lassign $terminal name x y where
            if {$name eq $net && $where eq $side} {lappend xs $x}
        }
        if {[dict exists $spine_x $net]} {
            lappend xs [dict get $spine_x $net]
            via2_at [dict get $spine_x $net] $track
            extend $net $track
        } elseif {[dict exists $local_x $net]} {
            lappend xs [dict get $local_x $net]
            via3_at [dict get $local_x $net] $track
        }
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        set half [expr {$track_width / 2.0}]
        paint_rect m3 $low [expr {$track - $half}] $high [expr {$track + $half}]
    }
}

set strap 0
foreach ring $rings {
    lassign $ring kind net x1 y1 x2 y2
    set x [dict get $spine_x $net]
    set tie [expr {$y1 + 0.3 + 0.8 * [incr strap]}]
    paint_rect m1 [expr {$x2 - 0.145}] [expr {$tie - 0.2}] [expr {$x + 0.18}] [expr {$tie + 0.2}]
    paint_rect viali [expr {$x2 - 0.085}] [expr {$tie - 0.15}] [expr {$x2 + 0.085}] [expr {$tie + 0.15}]
    via1_at $x $tie
    extend $net $tie
}

set top_y [expr {$stack_top + 2.0}]
foreach net $spine_nets {
    set x [dict get $spine_x $net]
    set high [dict get $spine_high $net]
    if {$net in $ports} {set high $top_y}
    paint_rect m2 [expr {$x - 0.15}] [dict get $spine_low $net] [expr {$x + 0.15}] $high
}

# PORTS
# The rails are labelled at the top of their spines, every other port on its local spine.
foreach net $ports {
    if {[dict exists $spine_x $net]} {
        set x [dict get $spine_x $net]
        box [um [expr {$x - 0.15}]] [um [expr {$top_y - 1.0}]] [um [expr {$x + 0.15}]] [um $top_y]
        label $net c metal2
    } elseif {[dict exists $local_x $net]} {
        set x [dict get $local_x $net]
        set high [dict get $local_top $net]
        box [um [expr {$x - 0.2}]] [um [expr {$high - 0.8}]] [um [expr {$x + 0.2}]] [um [expr {$high + 0.185}]]
        label $net c metal4
    } else {
        error "port $net has no spine"
    }
    port make
}

# OUTPUT
select clear
save $cell
writeall force
gds write $cell.gds
puts "$cell: [llength [cellname list children]] device cells, spines [llength $spine_nets] and [llength $local_nets] local, top [format %.1f $top_y] um"
quit -noprompt
