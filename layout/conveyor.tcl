set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out

# device sizes: type, total W, L, fingers of one unit
array set sizes {
    MY1 {p 10 1 1}      MY2 {n 10 1 1}
    MN1 {n 80 4 2}      MN2 {n 80 4 2}
    MP3 {p 60 6 2}      MP4 {p 60 6 2}
    MNS {n 10 1 1}      MNT {n 32 2 2}
    MP1 {p 160 5 4}     MP2 {p 160 5 4}
    MN3 {n 48 6 2}      MN4 {n 48 6 2}
    MPS {p 20 1 1}      MPT {p 80 2 4}
    MSA {n 4 1 1}       MSB {n 4 1 1}
    MSC {p 4 1 1}       MSD {p 4 1 1}
    MP5 {p 40 2 2}      MN5 {n 32 2 2}
    MZH {p 8 0.5 1}     MZL {n 4 0.5 1}
    MPX {p 400 8 4}     MPXQ {p 100 1 1}
    MPZ {p 400 8 4}     MPQ {p 100 1 1}
    MPR {p 4 1 1}
    MNR {n 6 8 1}       MNY {n 6 8 1}
    MRS {n 2 1 1}       MYS {n 2 1 1}
    MQ1 {n 2 1 1}       MQ2 {n 2 1 1}
    MQ3 {n 2 1 1}       MQ4 {n 2 1 1}
    MPK {p 10 2 1}      MNK {n 20 8 1}
    MPP {p 200 1 8}
    MM1 {n 240 12 3}    MM2 {n 240 12 3}
    MC1 {n 40 1 1}      MC2 {n 40 1 1}
    MPC {p 10 2 1}      MNC {n 2 12 1}
    MF1 {p 40 0.5 2}    MF2 {p 40 0.5 2}
    MS1 {p 20 0.5 1}    MS2 {p 20 0.5 1}
    ML1 {p 20 0.5 1}    ML2 {p 20 0.5 1}
}

# capacitors: top plate, bottom plate, W, L
array set capacitors {
    CY  {y VSS 32 32}
    CCH {n1 zh 64 64}
    CCL {p1 zl 55 55}
}

# resistors: ends, body, W, L
array set resistors {
    RZH {drive zh VSS 1.41 66.7}
    RZHP {drive zhp VSS 1.41 50}
    RZL {drive zl VSS 1.41 85}
    RZLP {drive zlp VSS 1.41 66.7}
}

# connections: drain, gate, source, body
array set nets {
    MY1 {y we_hi_b vweh vweh}      MY2 {y we_hi_b vwel VSS}
    MN1 {nd xs ntail VSS}          MN2 {n1 y ntail VSS}
    MP3 {nd nd VDDA VDDA}          MP4 {n1 nd VDDA VDDA}
    MNS {ntail we_hi nsrc VSS}     MNT {nsrc vbn VSS VSS}
    MP1 {pd xs ptail ptail}        MP2 {p1 y ptail ptail}
    MN3 {pd pd VSS VSS}            MN4 {p1 pd VSS VSS}
    MPS {ptail we_hi psrc psrc}    MPT {psrc vbp VDDA VDDA}
    MSA {p1 we_hi_b gn VSS}        MSB {vbn we_hi gn VSS}
    MSC {gp we_hi_b n1 n1}         MSD {vbp we_hi gp vbp}
    MP5 {drive gp VDDA VDDA}       MN5 {drive gn VSS VSS}
    MZH {zhp we_on zh zhp}         MZL {zlp we_on_b zl VSS}
    MPX {xd vbp VDDA VDDA}         MPXQ {x qx xd xd}
    MPZ {zc vbp VDDA VDDA}         MPQ {z qz zc zc}
    MPR {r r x x}
    MNR {r vbn rs VSS}             MNY {z vbn ys VSS}
    MRS {rs we_hi VSS VSS}         MYS {ys we_hi VSS VSS}
    MQ1 {qx we_hi VSS VSS}         MQ2 {qx we_hi_b vcas VSS}
    MQ3 {qz we_hi r VSS}           MQ4 {qz we_hi_b vcas VSS}
    MPK {vcas vbp VDDA VDDA}       MNK {vcas vcas VSS VSS}
    MPP {a gate x x}
    MM1 {b1 a VSS VSS}             MM2 {b2 a VSS VSS}
    MC1 {a vc b1 VSS}              MC2 {z vc b2 VSS}
    MPC {vc vbp VDDA VDDA}         MNC {vc vc VSS VSS}
    MF1 {x we_on_b fm fm}          MF2 {we we_on_b fm fm}
    MS1 {we we_on_b sm sm}         MS2 {xs we_on_b sm sm}
    ML1 {x we_on lm lm}            ML2 {xs we_on lm lm}
}

# floorplan
# Two bands each hold a pmos and an nmos row around their own routing channel.
# Units run left to right, a device split into units repeats its name, and
# {dummy NET DEVICE} is a dummy shorted to NET in the shape of that device's unit.
set rows {
    n1 {
        MY2
        {dummy VSS MN1} MN1 MN2 MN2 MN1 {dummy VSS MN1}
        MNS MNT
        {dummy VSS MN3} MN3 MN4 MN4 MN3 {dummy VSS MN3}
        MSA MSB MN5 MZL
        {dummy VSS MNR} MNR MNY MNY MNR {dummy VSS MNR}
        MRS MYS
    }
    p1 {
        MF1 MF2 MS1 MS2 ML1 ML2
        {dummy VDDA MP3} MP3 MP4 MP4 MP3 {dummy VDDA MP3}
        {dummy ptail MP1} MP1 MP2 MP2 MP1 {dummy ptail MP1}
        MPS MPT MSC MSD MP5 MZH MY1
    }
    p2 {
        MPP
        {dummy xd MPXQ} MPXQ MPXQ MPXQ MPXQ MPXQ MPQ MPQ MPQ MPQ MPQ
        MPXQ MPXQ MPXQ MPXQ MPXQ MPQ MPQ MPQ MPQ MPQ MPXQ MPXQ MPXQ MPQ MPQ
        {dummy x MPR} MPR {dummy x MPR}
        MPQ MPQ MPQ MPXQ MPXQ MPQ MPQ MPQ MPQ MPQ MPXQ MPXQ MPXQ MPXQ MPXQ
        MPQ MPQ MPQ MPQ MPQ MPXQ MPXQ MPXQ MPXQ MPXQ {dummy zc MPQ}
        {dummy VDDA MPX} MPX MPZ MPZ MPX MPX MPZ MPZ MPX {dummy VDDA MPX}
        MPK MPC
    }
    n2 {
        MQ1 MQ2 MQ3 MQ4 MNK
        {dummy VSS MM1} MM1 MM2 MM2 MM1 MM1 MM2 MM2 MM1 {dummy VSS MM1}
        {dummy VSS MC1} MC1 MC2 MC2 MC1 {dummy VSS MC1}
        MNC
    }
}

# channel tracks, top to bottom
set tracks(1) {
    VDDA vbp we_on_b we_on fm sm lm we x xs
    nd n1 ptail psrc pd p1 gp drive vweh vwel y we_hi we_hi_b
    ntail nsrc gn vbn r rs ys z zhp zh zlp zl VSS
}
set tracks(2) {
    VSS we_hi we_hi_b b1 b2 a vc z vcas x qx qz r xd zc vbp VDDA gate
}
set ports {VDDA VSS vbn vbp vweh vwel we_hi we_hi_b we_on we_on_b we z drive gate}

set track_pitch 0.8
set track_width 0.34
set stub_pitch 1.4
set gap(p) 3.2
set gap(n) 2.2

# geometry helpers
proc um {value} { return [format %.3f [expr {round($value * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via12 {x y} { square m1 $x $y 0.32; square m2 $x $y 0.32; square via1 $x $y 0.26 }
proc via23 {x y} { square m2 $x $y 0.38; square m3 $x $y 0.38; square via2 $x $y 0.28 }
proc via34 {x y} { square m3 $x $y 0.5; square m4 $x $y 0.5; square via3 $x $y 0.32 }

proc vertical {layer x y1 y2 half} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

proc device_name {unit} { return [lindex $unit end] }

# units of each device over the whole floorplan
array set units {}
foreach {name row} $rows {
    foreach entry $row {
        if {[llength $entry] == 1} { incr units($entry) }
    }
}

load conveyor -force
select top cell
erase *

# the kit puts a device's guard ring contact line on the box's lower left corner
proc place_mos {instance type w l nf x y} {
    box [um $x]um [um $y]um [um $x]um [um $y]um
    if {$type eq "p"} {
        magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 $instance \
            w $w l $l nf $nf topc 1 botc 0 viagl 100
    } else {
        magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $instance \
            w $w l $l nf $nf topc 1 botc 0 viagb 100
    }
}

# unit outline relative to its origin
# These offsets are those of the kit's generator for g5v0d10v5 devices with the gate
# contacts on top, and must be measured again after a kit update.
proc unit_geometry {type w l nf} {
    set pitch [expr {$l + 0.29}]
    set right [expr {0.67 + $nf * $pitch + 0.815}]
    set bottom 0.655
    set top [expr {$bottom + $w}]
    if {$type eq "p"} {
        set gate [list [expr {$top + 0.205}] [expr {$top + 0.535}]]
        set outer [expr {$top + 1.49}]
    } else {
        set gate [list [expr {$top + 0.16}] [expr {$top + 0.49}]]
        set outer [expr {$top + 1.11}]
    }
    return [dict create pitch $pitch right $right bottom $bottom top $top gate $gate outer $outer]
}

# one row of units and their pin bars, giving back its right end and top
set stubs {}
proc build_row {name y0 channel} {
    global rows sizes nets units gap stub_pitch stubs
    set type [string index $name 0]
    set grid_offset [expr {$type eq "n" ? 0.7 : 0.0}]

    # Units of one height abut. Pmos units on one well net share their guard ring.
    # Nmos rings stay 0.3 um apart, because hvntm needs 0.7 um across a shared ring,
    # and nmos units under 6 um wide other than dummies keep the full gap to leave
    # room for their stubs.
    set row_units {}
    foreach entry [dict get $rows $name] {
        set device [device_name $entry]
        lassign $sizes($device) kind total l nf
        set w [expr {double($total) / $units($device) / $nf}]
        if {[llength $entry] == 3} {
            set net [lindex $entry 1]
            set pins [list $net $net $net $net]
            set nf 1
        } else {
            set pins $nets($device)
        }
        set roomy [expr {$type eq "p" || [llength $entry] == 3
            || [dict get [unit_geometry $type $w $l $nf] right] > 6.0}]
        set last [lindex $row_units end]
        set abut [expr {$last ne "" && [dict get $last w] == $w
            && [lindex [dict get $last pins] 3] eq [lindex $pins 3]
            && $roomy && [dict get $last roomy]}]
        lappend row_units [dict create device $device w $w l $l nf $nf pins $pins abut $abut roomy $roomy]
    }
    lappend row_units [dict create abut 0]

    set x 0.0
    set cursor -1e9
    set extent 0.0
    set previous ""
    set pending [dict create 0 0 1 0 2 0 3 0]
    for {set index 0} {$index < [llength $row_units] - 1} {incr index} {
        set unit [lindex $row_units $index]
        dict with unit {}
        set next [lindex $row_units [expr {$index + 1}]]
        set abut_next [dict get $next abut]
        set g [unit_geometry $type $w $l $nf]
        set pitch [dict get $g pitch]
        if {$abut} { set x [expr {[lindex $previous 2] + ($type eq "p" ? -0.145 : 0.445)}] }
        place_mos "${device}_${name}_[expr {$index + 1}]" $type $w $l $nf $x $y0

        set strip0 [expr {$x + 0.67}]
        set dbot [expr {$y0 + [dict get $g bottom]}]
        set dtop [expr {$y0 + [dict get $g top]}]
        lassign [dict get $g gate] g1 g2
        set g1 [expr {$y0 + $g1}]
        set g2 [expr {$y0 + $g2}]
        set left [expr {$x - 0.145}]
        set right [expr {$x + [dict get $g right]}]

        # gate strap over the fingers
        rect m1 [expr {$strip0 + 0.165}] $g1 [expr {$strip0 + $nf * $pitch - 0.165}] $g2
        for {set i 0} {$i < $nf} {incr i} {
            via12 [expr {$strip0 + ($i + 0.5) * $pitch}] [expr {($g1 + $g2) / 2.0}]
        }

        # source on even strips, drain on odd ones
        set sy [expr {$dbot + 0.3}]
        set dy [expr {$dtop - 0.3}]
        for {set i 0} {$i <= $nf} {incr i} {
            set sx [expr {$strip0 + $i * $pitch}]
            if {$i % 2 == 0} { via12 $sx $sy } else { via12 $sx $dy }
        }

        # pmos well through its left ring side, nmos body on the ground rail
        set by [expr {$dbot + 0.9}]
        if {$type eq "p"} {
            via12 $x $by
        } elseif {[lindex $pins 3] ne "VSS"} {
            error "$device: an nmos body can only be VSS"
        }

        # Bars for drain, gate, source and pmos well run along the unit. A bar continues
        # into the next unit of the same height on the same net, and one unit of such a
        # run takes the stub into the channel. A well on its source or drain is strapped
        # to that bar instead.
        set lo [expr {$abut ? $left + 0.45 : $left - 0.7}]
        set hi [expr {$abut_next ? $right - 0.45 : $right + 0.7}]
        set slot [expr {ceil(($lo - $grid_offset) / $stub_pitch) * $stub_pitch + $grid_offset}]
        set slot [expr {max($slot, $cursor)}]
        set bars [list [list $dy 0.2] [list [expr {($g1 + $g2) / 2.0}] [expr {($g2 - $g1) / 2.0}]] [list $sy 0.2] [list $by 0.2]]
        set count [expr {$type eq "p" ? 4 : 3}]
        set end [expr {$abut_next ? $right - 0.25 : $right + 0.3}]
        set shorted [expr {[llength [lsort -unique $pins]] == 1}]
        for {set pin 0} {$pin < $count} {incr pin} {
            set net [lindex $pins $pin]
            lassign [lindex $bars $pin] cy half
            if {$pin == 3 && $net eq [lindex $pins 2]} {
                rect m2 [expr {$x - 0.16}] $sy [expr {$x + 0.16}] $by
                dict set pending $pin 0
                continue
            }
            if {$pin == 3 && $net eq [lindex $pins 0]} {
                rect m2 [expr {$x - 0.16}] $by [expr {$x + 0.16}] $dy
                dict set pending $pin 0
                continue
            }
            set joined [expr {$previous ne "" && [lindex $previous 0] == $w && [lindex [lindex $previous 1] $pin] eq $net}]
            set continues [expr {[dict exists $next w] && [dict get $next w] == $w && [lindex [dict get $next pins] $pin] eq $net}]
            if {$joined} {
                set x1 [lindex $previous 3]
                set waiting [dict get [lindex $previous 4] $pin]
            } else {
                set x1 [expr {$abut ? $left + 0.25 : min($left - 0.3, $slot - 0.2)}]
                set waiting [expr {!($shorted && $pin < 2)}]
            }
            set x2 $end
            if {$waiting} {
                if {$slot <= $hi} {
                    set x2 [expr {max($x2, $slot + 0.2)}]
                    via23 $slot $cy
                    lappend stubs [list $channel $net $slot $cy]
                    set slot [expr {$slot + $stub_pitch}]
                    set waiting 0
                } elseif {!$continues} {
                    error "$device: no room for the stub of $net"
                }
            }
            dict set pending $pin $waiting
            rect m2 $x1 [expr {$cy - $half}] $x2 [expr {$cy + $half}]
        }

        # a dummy's drain and gate bars are strapped to its source bar
        if {$shorted} {
            set middle [expr {$strip0 + $pitch / 2.0}]
            rect m2 [expr {$middle - 0.16}] $sy [expr {$middle + 0.16}] $g2
        }
        set cursor $slot
        set previous [list $w $pins $right $end $pending]

        set x [expr {max($right + $gap($type), $slot - $stub_pitch + 1.2) + 0.145}]
        set extent [expr {max($extent, $y0 + [dict get $g outer])}]
    }
    return [list $x $extent]
}

proc channel_tracks {channel bottom} {
    global tracks track_y track_pitch
    set top [expr {$bottom + ([llength $tracks($channel)] - 1) * $track_pitch}]
    set i 0
    foreach net $tracks($channel) {
        set track_y($channel,$net) [expr {$top - $i * $track_pitch}]
        incr i
    }
    return $top
}

# ground rail under an nmos row, tied to its channel's VSS track
proc ground_rail {y x2 channel} {
    global stubs
    rect m1 -3.0 [expr {$y - 1.0}] $x2 [expr {$y + 0.115}]
    via12 -2.1 [expr {$y - 0.45}]
    via23 -2.1 [expr {$y - 0.45}]
    lappend stubs [list $channel VSS -2.1 [expr {$y - 0.45}]]
}

# band one
lassign [build_row n1 0.0 1] n1_end n1_top
ground_rail 0.0 $n1_end 1
set channel1_bottom [expr {$n1_top + 1.5}]
set channel1_top [channel_tracks 1 $channel1_bottom]
lassign [build_row p1 [expr {$channel1_top + 1.5 + 0.475}] 1] p1_end p1_top

# passives right of band one, resistors upright and capacitors beside them
set px [expr {max($n1_end, $p1_end) + 4.0}]
set passives {}
set resistor_y 1.0
set resistor_names {RZH RZHP RZL RZLP}
set resistor_offsets {0.0 6.0 12.0 18.0}
set resistor_top $resistor_y
foreach name $resistor_names offset $resistor_offsets {
    lassign $resistors($name) end1 end2 body w l
    set x [expr {$px + $offset}]
    box [um $x]um [um $resistor_y]um [um $x]um [um $resistor_y]um
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name w $w l $l viagl 100
    lappend passives [list 1 $end1 [expr {$x + 0.9}] [expr {$resistor_y + 1.65}] r]
    lappend passives [list 1 $end2 [expr {$x + 1.7}] [expr {$resistor_y + $l + 3.64}] r]
    set resistor_top [expr {max($resistor_top, $resistor_y + $l + 5.8)}]
}
rect m1 [expr {$n1_end - 0.1}] -1.0 [expr {$px + [lindex $resistor_offsets end] + 0.115}] 0.115
foreach offset $resistor_offsets {
    rect m1 [expr {$px + $offset - 0.115}] -1.0 [expr {$px + $offset + 0.115}] [expr {$resistor_y + 1.0}]
}

# Each plate reaches its net through a tab at the capacitor's left edge, metal4
# from the top plate and metal3 from the bottom plate. The top plate's via stack
# keeps 1.34 um from the capacitor and 1.2 um from any bottom plate. CY's tabs sit
# on its channel tracks. The Miller capacitors' nets leave channel one left of CY
# and run in lanes below the capacitors, so that no track passes under a capacitor.
# Their risers keep 1.34 um from the capacitor.
set cx [expr {$px + 27.0}]
set riser_x [expr {$px + 20.7}]
set lane_y -3.0
foreach name {CY CCH CCL} y [list [expr {$channel1_bottom - 6.0}] -0.5 -0.5] {
    lassign $capacitors($name) top bottom w l
    box [um $cx]um [um $y]um [um $cx]um [um $y]um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l wmax $w lmax $l
    if {$name eq "CY"} {
        set top_y $track_y(1,$top)
        set bottom_y $track_y(1,$bottom)
        via23 [expr {$cx - 2.7}] $top_y
        via23 [expr {$cx - 0.8}] $bottom_y
        lappend passives [list 1 $top [expr {$cx - 2.7}] $top_y c]
        lappend passives [list 1 $bottom [expr {$cx - 0.8}] $bottom_y c]
    } else {
        set top_y [expr {$y + 3.0}]
        set bottom_y [expr {$y + 5.0}]
        foreach net [list $top $bottom] tab_x [list [expr {$cx - 2.7}] [expr {$cx - 1.6}]] tab_y [list $top_y $bottom_y] {
            set ty $track_y(1,$net)
            via23 $riser_x $ty
            vertical m3 $riser_x $ty $lane_y 0.17
            via23 $riser_x $lane_y
            lappend passives [list 1 $net $riser_x $ty c]
            rect m2 [expr {$riser_x - 0.2}] [expr {$lane_y - 0.17}] [expr {$tab_x + 0.2}] [expr {$lane_y + 0.17}]
            via23 $tab_x $lane_y
            vertical m3 $tab_x $lane_y $tab_y 0.17
            set riser_x [expr {$riser_x + 0.8}]
            set lane_y [expr {$lane_y - 1.2}]
        }
    }
    rect m4 [expr {$cx - 2.95}] [expr {$top_y - 0.25}] [expr {$cx + 1.0}] [expr {$top_y + 0.25}]
    via34 [expr {$cx - 2.7}] $top_y
    rect m3 [expr {$cx - 1.77}] [expr {$bottom_y - 0.19}] [expr {$cx + 0.5}] [expr {$bottom_y + 0.19}]
    set cx [expr {$cx + $w + 1.86 + 6.0}]
}
set band1_top [expr {max($p1_top, $resistor_top)}]

# band two
lassign [build_row p2 [expr {$band1_top + 2.6 + 0.475}] 2] p2_end p2_top
set channel2_bottom [expr {$p2_top + 1.5}]
set channel2_top [channel_tracks 2 $channel2_bottom]
set n2_y [expr {$channel2_top + 2.0}]
lassign [build_row n2 $n2_y 2] n2_end n2_top
ground_rail $n2_y $n2_end 2

# tracks span their pins, nets of both channels meet on risers at the left,
# and ports run out to the left edge
array set span {}
foreach pin [concat $stubs $passives] {
    lassign $pin channel net x
    if {![info exists span($channel,$net)]} { set span($channel,$net) [list $x $x] }
    lassign $span($channel,$net) lo hi
    set span($channel,$net) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
}
set riser_x -4.0
foreach net $tracks(1) {
    if {![info exists track_y(2,$net)]} { continue }
    vertical m3 $riser_x $track_y(1,$net) $track_y(2,$net) 0.17
    foreach channel {1 2} {
        via23 $riser_x $track_y($channel,$net)
        lset span($channel,$net) 0 $riser_x
    }
    set riser_x [expr {$riser_x - 0.8}]
}
set port_x [expr {$riser_x - 1.0}]
foreach channel {1 2} {
    foreach net $tracks($channel) {
        if {![info exists span($channel,$net)]} { error "net $net has no pins in channel $channel" }
        lassign $span($channel,$net) lo hi
        if {$net in $ports && ($channel == 1 || ![info exists track_y(1,$net)])} {
            set lo $port_x
            set label_at($net) $channel
        }
        set ty $track_y($channel,$net)
        rect m2 [expr {$lo - 0.2}] [expr {$ty - $track_width / 2.0}] [expr {$hi + 0.2}] [expr {$ty + $track_width / 2.0}]
    }
}

foreach stub $stubs {
    lassign $stub channel net x y
    set ty $track_y($channel,$net)
    vertical m3 $x $y $ty 0.17
    via23 $x $ty
}

# resistor ends climb to their tracks on metal3
foreach pin $passives {
    lassign $pin channel net x y kind
    if {$kind ne "r"} { continue }
    set ty $track_y($channel,$net)
    via12 $x $y
    via23 $x $y
    vertical m3 $x $y $ty 0.17
    via23 $x $ty
}

# port labels at the left edge, other nets labelled on their tracks
set index 0
foreach net $ports {
    incr index
    set ty $track_y($label_at($net),$net)
    box [um [expr {$port_x - 0.2}]]um [um [expr {$ty - 0.17}]]um [um [expr {$port_x + 0.2}]]um [um [expr {$ty + 0.17}]]um
    label $net c metal2
    port make $index
}
foreach channel {1 2} {
    foreach net $tracks($channel) {
        if {$net in $ports} { continue }
        lassign $span($channel,$net) lo hi
        set ty $track_y($channel,$net)
        box [um $hi]um [um [expr {$ty - 0.17}]]um [um [expr {$hi + 0.2}]]um [um [expr {$ty + 0.17}]]um
        label $net c metal2
    }
}

puts "row ends: n1 [um $n1_end] p1 [um $p1_end] p2 [um $p2_end] n2 [um $n2_end], passives [um $cx] um, channel one [um $channel1_bottom] to [um $channel1_top] um"

select top cell
gds write [file join $out conveyor.gds]
quit -noprompt
