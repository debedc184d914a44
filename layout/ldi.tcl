units microns
drc off

# rows from the bottom; {a b} is a common-centroid pair in halves, dummy a b b a dummy,
# and {a b d} puts the halves of the pair's diode d on either side, dummy d a b b a d dummy
set floorplan {
    {xmf xms xmk xcl xps xpi1 xnc1 xnc2 {xnd1 xnd2} xcc}
    {{xp2 xp3 xp1}}
    {{xm2 xm3 xm1}}
    {{xd2 xd3 xd1}}
    {xpi2 xpp {xsp1 xsp2}}
    {{xsn1 xsn2}}
}
set internal_nets {c sp sn vb nd y presetn}

set gap 1.5
set pitch 1.0
set spine_pitch 1.2

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {x1 y1 x2 y2 layer} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via {x y size layer} {
    set half [expr {$size / 2.0}]
    rect [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}] $layer
}

proc read_cell {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set devices [dict create]
    set ports {}
    foreach line [split $text "\n"] {
        set line [lindex [split $line "\$"] 0]
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> names]} {
            set ports $names
            continue
        }
        if {![regexp {^x} $line]} continue
        set words [regexp -all -inline {\S+} $line]
        set nets {}
        set params [dict create]
        foreach word [lrange $words 1 end] {
            if {[regexp {^(\w+)=(.*)$} $word -> key value]} {
                dict set params $key $value
            } else {
                lappend nets $word
            }
        }
        set model [lindex $nets end]
        dict set devices [lindex $words 0] [dict create nets [lrange $nets 0 end-1] model $model \
            w [dict get $params w] l [dict get $params l]]
    }
    return [list $ports $devices]
}

proc place {inst model params x y} {
    set p [sky130::${model}_defaults]
    foreach {key value} $params {
        dict set p $key $value
    }
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$model $inst {*}$p
    select cell $inst
    move to [um $x] [um $y]
    set bbox [box values]
    select clear
    return $bbox
}

# terminals are {net x y}: a metal2 riser from (x, y) up to the net's track
# Offsets are those of the kit generator's one-finger device about its centre:
# source and drain strips at l/2 + 0.145, gate contact strip at w/2 + 0.275
# (nfet) or 0.32 (pfet), body ring 0.21 or 0.265 inside the cell's lower edge.
proc mos {inst model w l nets x y} {
    set bbox [place $inst $model [list w $w l $l nf 1 viagb 100] $x $y]
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    lassign $nets drain gate source
    set strip [expr {$l / 2.0 + 0.145}]
    set riser [expr {$l / 2.0 + 0.645}]
    set terminals {}
    foreach {net side} [list $source -1 $drain 1] {
        set xs [expr {$cx + $side * $strip}]
        set xr [expr {$cx + $side * $riser}]
        via [expr {$xs + $side * 0.045}] $cy 0.32 via1
        set inner [expr {$xs - $side * 0.115}]
        set outer [expr {$xr + $side * 0.16}]
        rect [expr {min($inner, $outer)}] [expr {$cy - 0.16}] [expr {max($inner, $outer)}] [expr {$cy + 0.16}] metal2
        lappend terminals [list $net $xr $cy]
    }
    set offset [expr {$w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275)}]
    set yg [expr {$cy + $offset + 0.045}]
    via $cx $yg 0.32 via1
    lappend terminals [list $gate $cx $yg]
    if {$l < 0.3} {
        rect [expr {$cx - 0.2}] [expr {$cy - $offset - 0.115}] [expr {$cx + 0.2}] [expr {$cy - $offset + 0.115}] metal1
    }
    return [list $bbox $terminals]
}

# top plate reached through metal4 and a via3 island left of the unit,
# bottom plate through a metal3 tab below it
proc mim {inst w l nets x y} {
    set bbox [place $inst sky130_fd_pr__cap_mim_m3_1 [list w $w l $l] [expr {$x + 2.5}] [expr {$y + 2.2}]]
    lassign $bbox x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    lassign $nets top bottom
    rect [expr {$cx - 1.0}] [expr {$y1 - 2.0}] [expr {$cx + 1.0}] $y1 metal3
    via $cx [expr {$y1 - 1.2}] 0.4 via2
    set xi [expr {$x1 - 2.0}]
    rect [expr {$xi - 0.2}] [expr {$cy - 0.3}] $cx [expr {$cy + 0.3}] metal4
    via $xi $cy 0.4 via3
    rect [expr {$xi - 0.2}] [expr {$cy - 1.2}] [expr {$xi + 0.2}] [expr {$cy + 0.2}] metal3
    via $xi [expr {$cy - 1.0}] 0.4 via2
    return [list [list $x $y $x2 $y2] [list [list $bottom $cx [expr {$y1 - 1.2}]] [list $top $xi [expr {$cy - 1.0}]]]]
}

proc draw {name} {
    global floorplan internal_nets gap pitch spine_pitch
    lassign [read_cell cells/$name.spice] ports devices

    load $name
    box 0 0 0 0

    # rows of devices, each with its body rail below and its channel above
    set channels {}
    set row_y 0.0
    set right 0.0
    set dummies 0
    foreach row $floorplan {
        set slots {}
        foreach token $row {
            if {[llength $token] == 1} {
                lappend slots [list $token $token {} 1.0]
                continue
            }
            lassign $token a b diode
            set rail [lindex [dict get $devices $a nets] 3]
            set dummy [list $rail $rail $rail $rail]
            set order [list ${a}_a $a ${b}_a $b ${b}_b $b ${a}_b $a]
            if {$diode ne ""} {
                set order [list ${diode}_a $diode {*}$order ${diode}_b $diode]
            }
            lappend slots [list dummy[incr dummies] $a $dummy 0.5]
            foreach {inst device} $order {
                lappend slots [list $inst $device {} 0.5]
            }
            lappend slots [list dummy[incr dummies] $a $dummy 0.5]
        }
        set x 2.0
        set top $row_y
        set terminals {}
        set rail_net ""
        foreach slot $slots {
            lassign $slot inst device nets share
            set d [dict get $devices $device]
            set model [dict get $d model]
            if {$nets eq ""} {
                set nets [dict get $d nets]
            }
            set w [expr {[dict get $d w] * $share}]
            if {[string match *cap_mim* $model]} {
                set result [mim $inst $w [dict get $d l] $nets $x $row_y]
            } else {
                set body [lindex $nets 3]
                if {$rail_net eq ""} {
                    set rail_net $body
                    set rail_offset [expr {[string match *pfet* $model] ? 0.265 : 0.21}]
                }
                if {$body ne $rail_net} {
                    error "$name: body of $inst on $body, rail on $rail_net"
                }
                set result [mos $inst $model $w [dict get $d l] $nets $x $row_y]
            }
            lassign $result bbox found
            lappend terminals {*}$found
            set x [expr {[lindex $bbox 2] + $gap}]
            set top [expr {max($top, [lindex $bbox 3])}]
        }
        set rail_y [expr {$row_y + $rail_offset}]
        rect 0.7 [expr {$rail_y - 0.115}] [expr {$x - $gap}] [expr {$rail_y + 0.115}] metal1
        via 1.0 $rail_y 0.32 via1
        lappend terminals [list $rail_net 1.0 $rail_y]
        lappend channels [list $terminals [expr {$top + 2.0}]]
        set right [expr {max($right, $x)}]
        set nets {c vss}
        foreach terminal $terminals {
            if {[lindex $terminal 0] ni $nets} {lappend nets [lindex $terminal 0]}
        }
        set row_y [expr {$top + 4.0 + [llength $nets] * $pitch}]
    }

    # tracks: one per net and channel; the state and ground of channel 0 run on to the capacitor
    set tracks {}
    set multi [dict create]
    set index 0
    foreach channel $channels {
        lassign $channel terminals y0
        set order {}
        foreach terminal $terminals {
            set net [lindex $terminal 0]
            if {[lsearch $order $net] < 0} {lappend order $net}
        }
        if {$index == 0} {
            foreach net {c vss} {
                if {[lsearch $order $net] < 0} {lappend order $net}
            }
        }
        set ys [dict create]
        set k 0
        foreach net $order {
            dict set ys $net [expr {$y0 + $k * $pitch}]
            dict lappend multi $net $index
            incr k
        }
        lappend tracks [list $terminals $ys]
        incr index
    }
    set spines [dict create]
    set x [expr {$right + 2.0}]
    set spine_nets {}
    dict for {net found} $multi {
        if {[llength $found] > 1 && $net ni {c vss}} {lappend spine_nets $net}
    }
    foreach net {vss c} {
        if {[llength [dict get $multi $net]] > 1} {lappend spine_nets $net}
    }
    foreach net $spine_nets {
        dict set spines $net $x
        set x [expr {$x + $spine_pitch}]
    }
    set comb_x [expr {$x + 2.0}]
    set plane_x [expr {$comb_x + 2.0}]

    set labelled {}
    set spans [dict create]
    set index 0
    foreach track $tracks {
        lassign $track terminals ys
        set ends [dict create]
        foreach terminal $terminals {
            lassign $terminal net xr yr
            set yt [dict get $ys $net]
            rect [expr {$xr - 0.15}] [expr {$yr - 0.15}] [expr {$xr + 0.15}] [expr {$yt + 0.15}] metal2
            via $xr $yt 0.4 via2
            dict lappend ends $net $xr
        }
        if {$index == 0} {
            dict lappend ends c $comb_x
            dict lappend ends vss [expr {$plane_x + 0.5}]
        }
        dict for {net xs} $ends {
            set yt [dict get $ys $net]
            if {[dict exists $spines $net]} {
                set xs_spine [dict get $spines $net]
                lappend xs $xs_spine
                via $xs_spine $yt 0.4 via3
                dict lappend spans $net $yt
            }
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [expr {max([tcl::mathfunc::max {*}$xs], $x1 + 1.0)}]
            rect [expr {$x1 - 0.2}] [expr {$yt - 0.2}] [expr {$x2 + 0.2}] [expr {$yt + 0.2}] metal3
            if {$net ni $labelled && ($net in $ports || $net in $internal_nets)} {
                box [um [expr {$x1 - 0.2}]] [um [expr {$yt - 0.2}]] [um [expr {$x1 + 0.2}]] [um [expr {$yt + 0.2}]]
                label $net c metal3
                set position [lsearch $ports $net]
                if {$position >= 0} {
                    port make [expr {$position + 1}]
                }
                lappend labelled $net
            }
        }
        incr index
    }
    dict for {net ys} $spans {
        set xs [dict get $spines $net]
        rect [expr {$xs - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {$xs + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}] metal4
    }
    foreach net [concat $ports $internal_nets] {
        if {$net ni $labelled} {
            error "$name: net $net has no track"
        }
    }

    # state capacitor: units on one metal3 bottom plane, top plates joined by metal4 columns
    # Each top plate is contacted by a via3 strip a tenth of its width, since Magic
    # counts metal4 over the whole plate as overlap to the bottom plate, about
    # 0.65 pF on row 4's 13 pF, although the plate lies between them.
    set units {}
    dict for {inst d} $devices {
        if {[string match xcs* $inst]} {lappend units $inst}
    }
    set count [llength $units]
    set columns [expr {int(ceil(sqrt($count)))}]
    set y_c [dict get [lindex $tracks 0 1] c]
    set k 0
    set column_x {}
    set y_low {}
    set plane_top 0.0
    set plane_right 0.0
    foreach inst $units {
        set d [dict get $devices $inst]
        set w [dict get $d w]
        set column [expr {$k % $columns}]
        set line [expr {$k / $columns}]
        set size [expr {$w + 1.86 + 1.0}]
        set ux [expr {$plane_x + 1.0 + $column * ($size + 1.0)}]
        set uy [expr {1.0 + $line * ($size + 1.0)}]
        set bbox [place $inst sky130_fd_pr__cap_mim_m3_1 [list w $w l [dict get $d l] ccov 10] $ux $uy]
        lassign $bbox x1 y1 x2 y2
        # the plate sits 0.73 um left of the cell's centre, beside the bottom contact
        if {$line == 0} {
            lappend column_x [expr {($x1 + $x2) / 2.0 - 0.73}]
            lappend y_low [expr {($y1 + $y2) / 2.0}]
        }
        set plane_top [expr {max($plane_top, $y2 + 1.0)}]
        set plane_right [expr {max($plane_right, $x2 + 1.0)}]
        incr k
    }
    rect $plane_x 0.0 $plane_right $plane_top metal3
    set bus_y [expr {$plane_top + 1.5}]
    foreach xc $column_x yl $y_low {
        rect [expr {$xc - 1.0}] $yl [expr {$xc + 1.0}] [expr {$bus_y + 0.5}] metal4
    }
    rect [expr {$comb_x - 0.3}] [expr {$bus_y - 0.5}] [expr {[lindex $column_x end] + 1.0}] [expr {$bus_y + 0.5}] metal4
    rect [expr {$comb_x - 0.3}] [expr {$y_c - 0.3}] [expr {$comb_x + 0.3}] [expr {$bus_y + 0.5}] metal4
    via $comb_x $y_c 0.4 via3

    select top cell
    file mkdir build/layout
    gds write build/layout/$name.gds
}

foreach name {ldi1 ldi2 ldi3 ldi4} {
    draw $name
}
quit -noprompt
