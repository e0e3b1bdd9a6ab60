# scaler_c1 layout from cells/scaler_c1.spice, drawn by the kit's generators (make layout)

set netlist cells/scaler_c1.spice
set cell scaler_c1
set out_dir build/layout

# Floorplan: bands stacked top to bottom, each a row above its own Metal4 channel and a row below it.
# Band 1 runs the whole width, with the long resistors hanging from its channel in two columns at the
# cell's edges. The other bands sit between the columns, centred, and a row that holds both halves has
# half a on the left and half b mirrored on the right. Each entry is: band, row (a above the channel, b
# below), alignment (left, right or centre), longest resistor segment in um, and the contents left to right.
# NAME is a whole device, NAME/K one of K equal units of it, and dummy/NAME/K a dummy of that unit with
# every terminal on the device's body. Mirrors and the M2:M4 pairs are common-centroid arrays with a
# dummy at each end. M2:M4 has 7 and 9 units, which no mirror-symmetric order takes, so it fills 17
# places with a dummy in the middle and both centroids exactly on it.
set rows {
    1 a centre 0 {
        xcb1 xcb2 xcb3 xcb4 xcb5 xcb6
    }
    1 b left 410 {
        xr2a xr2aa xr2ab xr1ac xr1a xr1aa xr1ab xrvs xrsr1 xrsr2 xrs2 xrda xrsa1 xrsa2 xrsa3 xrsa4
    }
    1 b right 410 {
        xrsb4 xrsb3 xrsb2 xrsb1 xrdb xrcn xrsk xrsr3 xrsr4 xr1bb xr1ba xr1b xr1bc xr2bb xr2ba xr2b
    }
    1 b centre 0 {
        dummy/xm2a/7 xm2a/7 xm4a/9 xm2a/7 xm4a/9 xm4a/9 xm2a/7 xm4a/9 xm4a/9 dummy/xm2a/7
        xm2a/7 xm4a/9 xm2a/7 xm4a/9 xm4a/9 xm2a/7 xm2a/7 xm4a/9 dummy/xm2a/7
    }
    2 a centre 0 {
        xcsa xmsa xm1a xmca xmya xmta xrn xrp xmtb xmyb xmcb xm1b xmsb xcsb
    }
    2 b centre 0 {
        dummy/xm4b/9 xm4b/9 xm2b/7 xm2b/7 xm4b/9 xm4b/9 xm2b/7 xm4b/9 xm2b/7
        dummy/xm4b/9 xm4b/9 xm4b/9 xm2b/7 xm4b/9 xm4b/9 xm2b/7 xm4b/9 xm2b/7 dummy/xm4b/9
    }
    3 a centre 0 {
        xm3a dummy/xp1a/1 xp1ac xp1aa xp1a xp1ab dummy/xp1a/1 dummy/xn2a/1 xn2aa xn2a xn2ab dummy/xn2a/1 xn2ac
        xn2bc dummy/xn2b/1 xn2bb xn2b xn2ba dummy/xn2b/1 dummy/xp1b/1 xp1bb xp1b xp1ba xp1bc dummy/xp1b/1 xm3b
    }
    3 b centre 0 {
        dummy/xp3a/1 xp3ao/2 xp3a xp3ao/2 dummy/xp3a/1 dummy/xp3ac/1 xp3aoc/2 xp3ac xp3aoc/2 dummy/xp3ac/1
        xnoca xnocb
        dummy/xp3bc/1 xp3boc/2 xp3bc xp3boc/2 dummy/xp3bc/1 dummy/xp3b/1 xp3bo/2 xp3b xp3bo/2 dummy/xp3b/1
    }
    4 a centre 0 {
        xmyr xmtr xm1r1 xnoa xpr3 xpr4 xmsr xnw
    }
    4 b centre 0 {
        xmcr xm2r xnob xm1r2 xpw
    }
    5 a centre 0 {
        xcsr xcbd xpc xnc xnm xccn xcc3 xcsk
    }
    5 b centre 0 {
        xsf xpr1 xpr2 xpd xnd xpst
    }
    6 a centre 0 {
        xmyc xm2c xpa xna xns xcn1 xpcn xsk xskc xnc2 xpref
    }
    6 b centre 0 {
        xz1aa xz1ab xnm3 xz1bb xz1ba
    }
    7 a centre 0 {
        xcda1 xcs1 xcs2 xcbal xcs3 xcs4 xcda2
    }
}

# Resistor segments of one element sit at segment_pitch. A resistor is drawn as an even number of equal
# straight segments in series, so both its ends face the channel.
set segment_pitch 1.0
set element_gap 2.0
set band_gap 2.0
set track_pitch 0.8
set track_width 0.4
set tap_width 0.3
set pad 0.4
set cut 0.2

# The follower nodes, the inputs and Cb's plates keep a free track (and a free riser place) on either
# side, because coupling to the neighbouring tracks raised the integrators' phase at 3 kHz.
set quiet {inp inn srca srcb drn* gate* casc* rep*}

proc is_quiet {net} {
    global quiet
    foreach pattern $quiet {
        if {[string match $pattern $net]} {
            return 1
        }
    }
    return 0
}

# Grid and painting

proc g {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values [g $x1]um [g $y1]um [g $x2]um [g $y2]um
    paint $layer
}

proc square {layer x y size} {
    set x [g $x]
    set y [g $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Magic turns a via back into metal where metal is painted over it, so every via waits in this list
# until all metal is down.
set vias {}

proc via {level x y size} {
    global vias
    lappend vias [list $level $x $y $size]
}

# Via stack at one point, from metal level `from` up to level `to` (1 to 6, 6 is TopMetal1)
proc stack {x y from to} {
    global pad cut
    for {set level $from} {$level <= $to} {incr level} {
        square metal$level $x $y $pad
    }
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y $cut
    }
}

# Netlist

proc value_um {text} {
    set text [string tolower $text]
    if {[string index $text end] eq "u"} {
        return [expr {double([string range $text 0 end-1])}]
    }
    return [expr {double($text) * 1e6}]
}

proc read_netlist {path name} {
    global devices ports
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] "\n"] {
        set line [string trim $line]
        if {[string match "+*" $line]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    close $handle

    set inside 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $name} {
            set inside 1
            set ports [lrange $words 2 end]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x"} {
            set nodes {}
            set params [dict create ng 1]
            set model ""
            foreach word [lrange $words 1 end] {
                if {[string first = $word] > 0} {
                    lassign [split $word =] key value
                    dict set params [string tolower $key] $value
                } elseif {$model eq ""} {
                    lappend nodes $word
                }
            }
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
            dict set devices $first [dict create model $model nodes $nodes params $params]
        }
    }
}

# Elements: one device, unit, dummy or resistor, with its bounding box and its taps

proc mos_element {entry side} {
    global devices
    set parts [split $entry /]
    set dummy 0
    if {[lindex $parts 0] eq "dummy"} {
        set dummy 1
        set parts [lrange $parts 1 end]
    }
    set name [lindex $parts 0]
    set units [expr {[llength $parts] > 1 ? [lindex $parts 1] : 1}]
    set device [dict get $devices $name]
    set params [dict get $device params]
    set ng [dict get $params ng]
    set finger_w [expr {[value_um [dict get $params w]] / $ng}]
    set l [value_um [dict get $params l]]
    set nf [expr {$ng / $units}]
    lassign [dict get $device nodes] drain gate source body
    if {$dummy} {
        lassign [list $body $body $body] drain gate source
    }

    set pitch [expr {$l + 0.38}]
    set hw [expr {$nf * $pitch / 2.0 + 0.51}]
    set hh [expr {$finger_w / 2.0 + 0.59}]
    set stripes {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend stripes [expr {($i - $nf / 2.0) * $pitch}]
    }
    set drain_y [expr {-$hh - 0.15 - 0.5}]
    set source_y [expr {$hh + 0.15 + 0.5}]
    set gate_y [expr {$source_y + 0.7}]
    set gate_x [expr {$hw + 0.15 + 0.7}]
    set body_x [expr {-$gate_x}]

    set taps [list \
        [list $drain [lindex $stripes 0] $drain_y 2] \
        [list $source [lindex $stripes 1] $source_y 2] \
        [list $gate $gate_x $gate_y 1] \
        [list $body $body_x 0.0 1]]
    set bbox [list [expr {$body_x - 0.35}] [expr {$drain_y - 0.35}] [expr {$gate_x + 0.35}] [expr {$gate_y + 0.35}]]
    set cellname [string map {/ _} "dev_$entry"]
    return [dict create kind mos entry $entry cellname $cellname model [dict get $device model] \
        finger_w $finger_w l $l nf $nf stripes $stripes hh $hh hw $hw finger_w $finger_w \
        drain_y $drain_y source_y $source_y gate_y $gate_y gate_x $gate_x body_x $body_x \
        taps $taps bbox $bbox]
}

proc res_element {name side reach} {
    global devices segment_pitch
    set device [dict get $devices $name]
    set l [value_um [dict get $device params l]]
    set w [value_um [dict get $device params w]]
    set count [expr {2 * int(ceil($l / (2.0 * $reach) - 1e-9))}]
    set length [expr {$l / $count}]
    set head [expr {$length / 2.0 + 0.24}]
    set near [expr {$side eq "b" ? $head : -$head}]
    lassign [dict get $device nodes] first second
    set last_x [expr {($count - 1) * $segment_pitch}]
    set taps [list [list $first 0.0 $near 2] [list $second $last_x $near 2]]
    set bbox [list -0.6 [expr {-$head - 0.5}] [expr {$last_x + 0.6}] [expr {$head + 0.5}]]
    return [dict create kind res entry $name cellname dev_$name count $count length $length w $w \
        head $head near $near taps $taps bbox $bbox]
}

proc cap_element {name side} {
    global devices
    set device [dict get $devices $name]
    set size [value_um [dict get $device params w]]
    set edge [expr {$size / 2.0 + 0.6}]
    set sign [expr {$side eq "b" ? 1.0 : -1.0}]
    lassign [dict get $device nodes] top bottom
    set taps [list \
        [list $top [expr {$size / 4.0}] [expr {$sign * ($edge + 3.0)}] 5] \
        [list $bottom [expr {-$size / 4.0}] [expr {$sign * ($edge + 1.0)}] 5]]
    set reach [expr {$edge + 4.3}]
    if {$side eq "b"} {
        set bbox [list [expr {-$edge}] [expr {-$edge}] $edge $reach]
    } else {
        set bbox [list [expr {-$edge}] [expr {-$reach}] $edge $edge]
    }
    return [dict create kind cap entry $name cellname dev_$name size $size edge $edge sign $sign \
        hand 1.0 taps $taps bbox $bbox]
}

proc make_element {entry side reach} {
    global devices
    set name [lindex [split [string map {dummy/ ""} $entry] /] 0]
    set model [dict get $devices $name model]
    switch -glob -- $model {
        sg13_lv_* { return [mos_element $entry $side] }
        rppd { return [res_element $name $side $reach] }
        cap_cmim { return [cap_element $name $side] }
    }
    error "no drawing for $name ($model)"
}

# Device cells from the kit's generators

proc draw_device {element} {
    set cellname [dict get $element cellname]
    load $cellname -silent
    box values 0 0 0 0
    switch [dict get $element kind] {
        mos {
            set model [dict get $element model]
            set params [dict merge [sg13g2::${model}_defaults] [dict create \
                w [dict get $element finger_w] l [dict get $element l] nf [dict get $element nf] \
                guard 1 gtc 0 full_metal 0 conn_gates 1 viagate 0 doports 0]]
            sg13g2::${model}_draw $params
        }
        res {
            set params [dict merge [sg13g2::rppd_defaults] [dict create \
                w [dict get $element w] l [dict get $element length] guard 0 bar 0 doports 0]]
            sg13g2::rppd_draw $params
        }
        cap {
            set size [dict get $element size]
            set params [dict merge [sg13g2::cap_cmim_defaults] [dict create w $size l $size doports 0]]
            sg13g2::cap_cmim_draw $params
        }
    }
    save $cellname
}

# Wiring inside an element, in the top cell

proc wire_mos {element ox oy} {
    set stripes [dict get $element stripes]
    set nf [dict get $element nf]
    set finger_w [dict get $element finger_w]
    set top [expr {$finger_w / 2.0}]
    set bottom [expr {-$finger_w / 2.0}]
    set drain_y [dict get $element drain_y]
    set source_y [dict get $element source_y]
    set gate_y [dict get $element gate_y]
    set gate_x [dict get $element gate_x]
    set body_x [dict get $element body_x]
    set hw [dict get $element hw]

    # drains down, sources up, on Metal2
    set last_drain 0
    set last_source 1
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$ox + [lindex $stripes $i]}]
        if {$i % 2 == 0} {
            rect metal2 [expr {$x - 0.1}] [expr {$oy + $drain_y}] [expr {$x + 0.1}] [expr {$oy + $bottom + 0.1}]
            set last_drain $i
        } else {
            rect metal2 [expr {$x - 0.1}] [expr {$oy + $top - 0.1}] [expr {$x + 0.1}] [expr {$oy + $source_y}]
            set last_source $i
        }
    }
    rect metal2 [expr {$ox + [lindex $stripes 0] - 0.2}] [expr {$oy + $drain_y - 0.15}] \
        [expr {$ox + [lindex $stripes $last_drain] + 0.2}] [expr {$oy + $drain_y + 0.15}]
    rect metal2 [expr {$ox + [lindex $stripes 1] - 0.2}] [expr {$oy + $source_y - 0.15}] \
        [expr {$ox + [lindex $stripes $last_source] + 0.2}] [expr {$oy + $source_y + 0.15}]

    # gate riser through the open top of the ring, then out to the right
    set riser_x [expr {$ox + [lindex $stripes end]}]
    set bar_y [expr {$oy + $finger_w / 2.0 + 0.22}]
    rect metal1 [expr {$riser_x - 0.1}] [expr {$bar_y - 0.08}] [expr {$riser_x + 0.1}] [expr {$oy + $gate_y + 0.15}]
    rect metal1 [expr {$riser_x - 0.1}] [expr {$oy + $gate_y - 0.15}] [expr {$ox + $gate_x + 0.2}] [expr {$oy + $gate_y + 0.15}]

    # body stub from the ring's left side
    rect metal1 [expr {$ox + $body_x - 0.2}] [expr {$oy - 0.15}] [expr {$ox - $hw + 0.08}] [expr {$oy + 0.15}]
}

proc wire_res {element ox oy} {
    global segment_pitch
    set count [dict get $element count]
    set head [dict get $element head]
    set near [dict get $element near]
    # heads get Metal2 of the minimum area
    for {set i 0} {$i < $count} {incr i} {
        foreach y [list $head -$head] {
            square metal2 [expr {$ox + $i * $segment_pitch}] [expr {$oy + $y}] 0.4
        }
    }

    # joints alternate between the far and the near end
    for {set i 0} {$i < $count - 1} {incr i} {
        set y [expr {$i % 2 == 0 ? -$near : $near}]
        set x1 [expr {$ox + $i * $segment_pitch - 0.23}]
        set x2 [expr {$ox + ($i + 1) * $segment_pitch + 0.23}]
        rect metal1 $x1 [expr {$oy + $y - 0.145}] $x2 [expr {$oy + $y + 0.145}]
    }
}

proc wire_cap {element ox oy} {
    set size [dict get $element size]
    set edge [dict get $element edge]
    set sign [dict get $element sign]
    set hand [dict get $element hand]
    set bottom_x [expr {$ox - $hand * $size / 4.0}]
    set top_x [expr {$ox + $hand * $size / 4.0}]

    # bottom plate tab on Metal5
    rect metal5 [expr {$bottom_x - 0.5}] [expr {$oy + $sign * ($edge - 0.1)}] \
        [expr {$bottom_x + 0.5}] [expr {$oy + $sign * ($edge + 1.5)}]

    # top plate tab on TopMetal1, down to a Metal5 island through TopVia1
    set inner [expr {$size / 2.0 - 0.2}]
    set island_y [expr {$oy + $sign * ($edge + 3.0)}]
    rect metal6 [expr {$top_x - 1.0}] [expr {$oy + $sign * ($inner - 0.1)}] \
        [expr {$top_x + 1.0}] [expr {$oy + $sign * ($edge + 4.0)}]
    square metal5 $top_x $island_y 1.6
    # TopVia1 cuts are 0.42 um inside a 0.1 um border
    via 5 $top_x $island_y 0.62
}

# Build

read_netlist $netlist $cell

# Row lists against the netlist: a device that has left the netlist is skipped, a new one joins the end of
# the last band's row B if it is a resistor and its row A otherwise, and the units drawn of a device must
# add up to it.
set row_count [expr {[llength $rows] / 5}]
set drawn_units [dict create]
for {set r 0} {$r < $row_count} {incr r} {
    set kept {}
    foreach entry [lindex $rows [expr {5 * $r + 4}]] {
        set parts [split $entry /]
        if {[lindex $parts 0] eq "dummy"} {
            set parts [lrange $parts 1 end]
            set dummy 1
        } else {
            set dummy 0
        }
        set name [lindex $parts 0]
        if {![dict exists $devices $name]} {
            puts "scaler_c1: $name is not in $netlist, skipped"
            continue
        }
        lappend kept $entry
        set units [expr {[llength $parts] > 1 ? [lindex $parts 1] : 1}]
        set ng [dict get $devices $name params ng]
        if {$ng % $units != 0} {
            error "$name has ng=$ng, which $units units cannot share"
        }
        if {!$dummy} {
            dict incr drawn_units $name
            if {[dict get $drawn_units $name] > $units} {
                error "$name is drawn in more than $units units"
            }
        }
    }
    lset rows [expr {5 * $r + 4}] $kept
}
proc row_extent {r} {
    global rows element_gap
    lassign [lrange $rows [expr {5 * $r}] [expr {5 * $r + 4}]] band side align reach entries
    set width 0.0
    set height 0.0
    foreach entry $entries {
        lassign [dict get [make_element $entry $side $reach] bbox] x1 y1 x2 y2
        set width [expr {$width + $x2 - $x1 + $element_gap}]
        set height [expr {max($height, $y2 - $y1)}]
    }
    return [list $width $height]
}

# A device in no list goes to the narrower resistor column if it is a resistor, and otherwise to the
# narrowest row between the columns that is already as tall as the device (any row if none is).
set top_band [tcl::mathfunc::min {*}[lmap {band side align reach entries} $rows {set band}]]
dict for {name device} $devices {
    if {[dict exists $drawn_units $name]} continue
    puts "scaler_c1: $name is in no row list, placed at the end of a row"
    set resistor [expr {[dict get $device model] eq "rppd"}]
    set best -1
    foreach tall {1 0} {
        for {set r 0} {$r < $row_count} {incr r} {
            lassign [lrange $rows [expr {5 * $r}] [expr {5 * $r + 3}]] band side align reach
            if {$resistor ? $align eq "centre" : ($align ne "centre" || $band == $top_band)} continue
            lassign [dict get [make_element $name $side $reach] bbox] x1 y1 x2 y2
            lassign [row_extent $r] width height
            if {$tall && $height < $y2 - $y1} continue
            if {$best < 0 || $width < $best_width} {
                set best $r
                set best_width $width
            }
        }
        if {$best >= 0} break
    }
    lset rows [expr {5 * $best + 4}] [concat [lindex $rows [expr {5 * $best + 4}]] $name]
    dict set drawn_units $name 1
}
for {set r 0} {$r < $row_count} {incr r} {
    foreach entry [lindex $rows [expr {5 * $r + 4}]] {
        set parts [split [string map {dummy/ ""} $entry] /]
        if {[llength $parts] > 1 && [dict get $drawn_units [lindex $parts 0]] != [lindex $parts 1]} {
            error "[lindex $parts 0] is drawn in [dict get $drawn_units [lindex $parts 0]] of [lindex $parts 1] units"
        }
    }
}
file mkdir $out_dir
cd $out_dir
# start from nothing, since load would read cells left by an earlier run
foreach old [glob -nocomplain *.mag] {
    file delete $old
}

# Elements of each row, packed from the row's own left edge
set bands {}
set row_elements {}
set row_width {}
for {set r 0} {$r < $row_count} {incr r} {
    lassign [lrange $rows [expr {5 * $r}] [expr {5 * $r + 4}]] band side align reach entries
    if {[lsearch $bands $band] < 0} {
        lappend bands $band
    }
    set cursor 0.0
    set packed {}
    set previous ""
    foreach entry $entries {
        set element [make_element $entry $side $reach]
        lassign [dict get $element bbox] x1 y1 x2 y2
        # resistors side by side keep the segment pitch
        if {$previous eq "res" && [dict get $element kind] eq "res"} {
            set cursor [expr {$cursor - $element_gap + $segment_pitch - 1.2}]
        }
        set previous [dict get $element kind]
        set ox [expr {$cursor - $x1}]
        set cursor [expr {$ox + $x2 + $element_gap}]
        dict set element band $band
        dict set element side $side
        dict set element local_x $ox
        lappend packed $element
    }
    set width [expr {max(0.0, $cursor - $element_gap)}]

    # capacitors in the right half of a centred row take their tabs mirrored
    if {$align eq "centre"} {
        set turned {}
        foreach element $packed {
            if {[dict get $element kind] eq "cap" && [dict get $element local_x] > $width / 2.0} {
                dict set element hand -1.0
                dict set element taps [lmap tap [dict get $element taps] {lset tap 1 [expr {-[lindex $tap 1]}]}]
            }
            lappend turned $element
        }
        set packed $turned
    }
    lappend row_elements $packed
    lappend row_width $width
}
set bands [lsort -integer $bands]
set top_band [lindex $bands 0]

# Nets that reach more than one band get a riser: a vertical Metal5 line beside the columns
set net_bands [dict create]
foreach packed $row_elements {
    foreach element $packed {
        foreach tap [dict get $element taps] {
            set net [lindex $tap 0]
            if {![dict exists $net_bands $net] || [lsearch [dict get $net_bands $net] [dict get $element band]] < 0} {
                dict lappend net_bands $net [dict get $element band]
            }
        }
    }
}
set risers {}
dict for {net list} $net_bands {
    if {[llength $list] > 1} {
        lappend risers $net
    }
}

# Horizontal places. Columns hold to the cell's edges, the middle rows are centred between the riser
# strips. Which strip a riser takes depends on where its taps fall, so the places are worked out twice.
set strip_count {left 0 right 0}
for {set pass 0} {$pass < 2} {incr pass} {
    set column_left 0.0
    set column_right 0.0
    set middle 0.0
    set full 0.0
    for {set r 0} {$r < $row_count} {incr r} {
        lassign [lrange $rows [expr {5 * $r}] [expr {5 * $r + 2}]] band side align
        set width [lindex $row_width $r]
        if {$align eq "left"} {
            set column_left [expr {max($column_left, $width)}]
        } elseif {$align eq "right"} {
            set column_right [expr {max($column_right, $width)}]
        } elseif {$band == $top_band} {
            set full [expr {max($full, $width)}]
        } else {
            set middle [expr {max($middle, $width)}]
        }
    }
    set strip_left [expr {[dict get $strip_count left] * $track_pitch + 2.0 * $element_gap}]
    set strip_right [expr {[dict get $strip_count right] * $track_pitch + 2.0 * $element_gap}]
    set inner [expr {$column_left + $strip_left + $middle + $strip_right + $column_right}]
    set cell_width [expr {max($full, $inner)}]
    set middle_left [expr {$column_left + $strip_left + ($cell_width - $inner) / 2.0}]
    set middle_centre [expr {$middle_left + $middle / 2.0}]

    set elements {}
    for {set r 0} {$r < $row_count} {incr r} {
        lassign [lrange $rows [expr {5 * $r}] [expr {5 * $r + 2}]] band side align
        set width [lindex $row_width $r]
        switch $align {
            left { set shift 0.0 }
            right { set shift [expr {$cell_width - $width}] }
            default {
                set centre [expr {$band == $top_band ? $cell_width / 2.0 : $middle_centre}]
                set shift [expr {$centre - $width / 2.0}]
            }
        }
        foreach element [lindex $row_elements $r] {
            dict set element ox [g [expr {[dict get $element local_x] + $shift}]]
            lappend elements $element
        }
    }

    # riser x: left strip outward from the left column's edge, right strip mirrored
    set sum [dict create]
    foreach element $elements {
        foreach tap [dict get $element taps] {
            lassign $tap net x
            if {[lsearch $risers $net] >= 0} {
                dict lappend sum $net [expr {[dict get $element ox] + $x}]
            }
        }
    }
    set left_nets {}
    set right_nets {}
    foreach net $risers {
        set xs [dict get $sum $net]
        set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
        if {$mean < $cell_width / 2.0} {
            lappend left_nets [list $net $mean]
        } else {
            lappend right_nets [list $net [expr {$cell_width - $mean}]]
        }
    }
    set riser_x [dict create]
    set index 0
    foreach {side nets} [list left $left_nets right $right_nets] {
        set index 0
        set spaced 1
        foreach item [lsort -real -index 1 $nets] {
            set net [lindex $item 0]
            if {[is_quiet $net] && !$spaced} {
                incr index
            }
            set offset [expr {$element_gap + ($index + 0.5) * $track_pitch}]
            if {$side eq "left"} {
                dict set riser_x $net [g [expr {$column_left + $offset}]]
            } else {
                dict set riser_x $net [g [expr {$cell_width - $column_right - $offset}]]
            }
            incr index
            set spaced 0
            if {[is_quiet $net]} {
                incr index
                set spaced 1
            }
        }
        dict set strip_count $side $index
    }
}

# Tracks of each band's channel: each net's span of taps (and its riser), packed left edge first
foreach band $bands {
    set spans [dict create]
    foreach element $elements {
        if {[dict get $element band] != $band} continue
        foreach tap [dict get $element taps] {
            lassign $tap net x
            set x [expr {[dict get $element ox] + $x}]
            if {[dict exists $spans $net]} {
                lassign [dict get $spans $net] low high
                dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
            } else {
                dict set spans $net [list $x $x]
            }
        }
    }
    dict for {net x} $riser_x {
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] low high
            dict set spans $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        }
    }
    if {$band == $top_band} {
        foreach port $ports {
            if {![dict exists $net_bands $port]} {
                dict set spans $port [list [expr {$cell_width / 2.0 - 1.0}] [expr {$cell_width / 2.0 + 1.0}]]
            }
        }
    }
    set order [lsort -real -index 1 [lmap net [dict keys $spans] {list $net [lindex [dict get $spans $net] 0]}]]
    set track_ends {}
    set track_of [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $spans $net] low high
        set reach [expr {[is_quiet $net] ? 1 : 0}]
        set chosen -1
        for {set t 0} {$chosen < 0} {incr t} {
            set free 1
            for {set near [expr {$t - $reach}]} {$near <= $t + $reach} {incr near} {
                if {$near >= 0 && $near < [llength $track_ends] && [lindex $track_ends $near] >= $low - 1.0} {
                    set free 0
                }
            }
            if {$free} {
                set chosen $t
            }
        }
        for {set near [expr {max(0, $chosen - $reach)}]} {$near <= $chosen + $reach} {incr near} {
            while {[llength $track_ends] <= $near} {
                lappend track_ends -1e9
            }
            lset track_ends $near $high
        }
        dict set track_of $net $chosen
    }
    set band_spans($band) $spans
    set band_track_of($band) $track_of
    set band_tracks($band) [llength $track_ends]
}

# Vertical places: each band's channel with its rows, the next band below the lowest row above it
set band_top_y 0.0
set column_bottom {}
foreach band $bands {
    set above 0.0
    set below 0.0
    foreach element $elements {
        if {[dict get $element band] != $band} continue
        lassign [dict get $element bbox] x1 y1 x2 y2
        set x [dict get $element ox]
        set middle_element [expr {$x > $column_left && $x < $cell_width - $column_right}]
        if {[dict get $element side] eq "a"} {
            set above [expr {max($above, $y2 - $y1)}]
        } elseif {$band != $top_band || $middle_element} {
            set below [expr {max($below, $y2 - $y1)}]
        }
    }
    set channel [expr {($band_tracks($band) + 1) * $track_pitch}]
    if {$band == $top_band} {
        set base 0.0
    } else {
        set base [expr {$band_top_y - $band_gap - ($above > 0 ? $above + 2.0 : 0.0) - $channel}]
    }
    set channel_base($band) $base
    set channel_top($band) [expr {$base + $channel}]
    set band_top_y [expr {$base - ($below > 0 ? $below + 2.0 : 0.0)}]
}
proc track_y {band index} {
    global track_pitch channel_base
    return [expr {$channel_base($band) + ($index + 1) * $track_pitch}]
}

set placed {}
foreach element $elements {
    lassign [dict get $element bbox] x1 y1 x2 y2
    set band [dict get $element band]
    if {[dict get $element side] eq "a"} {
        set oy [expr {$channel_top($band) + 2.0 - $y1}]
    } else {
        set oy [expr {$channel_base($band) - 2.0 - $y2}]
    }
    dict set element oy [g $oy]
    lappend placed $element
}
set elements $placed

# Device cells
set drawn {}
foreach element $elements {
    set cellname [dict get $element cellname]
    if {[lsearch $drawn $cellname] < 0} {
        draw_device $element
        lappend drawn $cellname
    }
}

# Top cell
load $cell -silent
foreach element $elements {
    set ox [dict get $element ox]
    set oy [dict get $element oy]
    set copies [expr {[dict get $element kind] eq "res" ? [dict get $element count] : 1}]
    for {set i 0} {$i < $copies} {incr i} {
        set x [g [expr {$ox + $i * $segment_pitch}]]
        box values ${x}um ${oy}um ${x}um ${oy}um
        getcell [dict get $element cellname] child 0 0
    }
    wire_[dict get $element kind] $element $ox $oy
}

# Taps: Metal3 down from row A, Metal5 up from row B, so the two sides never share a tap layer
foreach element $elements {
    set ox [dict get $element ox]
    set oy [dict get $element oy]
    set side [dict get $element side]
    set band [dict get $element band]
    foreach tap [dict get $element taps] {
        lassign $tap net x y level
        set x [expr {$ox + $x}]
        set y [expr {$oy + $y}]
        set ty [track_y $band [dict get $band_track_of($band) $net]]
        set half [expr {$tap_width / 2.0}]
        if {$side eq "a"} {
            if {$level <= 3} {
                stack $x $y $level 3
            } else {
                for {set down $level} {$down > 3} {incr down -1} {
                    stack $x $y [expr {$down - 1}] $down
                }
            }
            rect metal3 [expr {$x - $half}] $ty [expr {$x + $half}] $y
            stack $x $ty 3 4
        } else {
            stack $x $y $level 5
            rect metal5 [expr {$x - $half}] $y [expr {$x + $half}] $ty
            stack $x $ty 4 5
        }
    }
}

# Tracks, risers and port labels
set half [expr {$track_width / 2.0}]
foreach band $bands {
    dict for {net span} $band_spans($band) {
        lassign $span low high
        set y [track_y $band [dict get $band_track_of($band) $net]]
        rect metal4 [expr {$low - 0.2}] [expr {$y - $half}] [expr {$high + 0.2}] [expr {$y + $half}]
    }
}
dict for {net x} $riser_x {
    set ys {}
    foreach band [dict get $net_bands $net] {
        set y [track_y $band [dict get $band_track_of($band) $net]]
        lappend ys $y
        stack $x $y 4 5
    }
    rect metal5 [expr {$x - $half}] [tcl::mathfunc::min {*}$ys] [expr {$x + $half}] [tcl::mathfunc::max {*}$ys]
}
set index 0
foreach port $ports {
    set band [expr {[dict exists $net_bands $port] ? [lindex [lsort -integer [dict get $net_bands $port]] 0] : $top_band}]
    lassign [dict get $band_spans($band) $port] low high
    set y [track_y $band [dict get $band_track_of($band) $port]]
    box values [g $low]um [g [expr {$y - $half}]]um [g [expr {$low + 0.3}]]um [g [expr {$y + $half}]]um
    label $port c metal4
    port make [incr index]
}

foreach item $vias {
    lassign $item level x y size
    square via$level $x $y $size
}

save $cell
gds write $cell.gds
set widths [lmap width $row_width {g $width}]
puts "scaler_c1: [llength $elements] elements, [llength $risers] risers, rows $widths um, width [g $cell_width] um"
quit -noprompt
