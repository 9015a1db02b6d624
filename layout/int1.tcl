set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir $out
cd $out

# GEOMETRY HELPERS
# Coordinates are in microns and snapped to the 5 nm grid.

proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    units microns
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer y x1 x2 width} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

proc vwire {layer x y1 y2 width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc place {cell x y name} {
    units internal
    set ix [expr {round($x * 200.0)}]
    set iy [expr {round($y * 200.0)}]
    box values $ix $iy $ix $iy
    getcell $cell child 0 0 parent $ix $iy
    identify $name
    units microns
}

proc port_label {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    units microns
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    port make
}

# Half sizes of a generated cell, from its fixed bounding box
proc half_size {cell} {
    units internal
    set b [cellname list property $cell FIXED_BBOX]
    units microns
    return [list [expr {([lindex $b 2] - [lindex $b 0]) / 400.0}] \
                [expr {([lindex $b 3] - [lindex $b 1]) / 400.0}]]
}

# DEVICE CELLS
# One generated cell per size, cached by its parameters.

array set generated {}

proc device_cell {kind args} {
    global generated
    set key "$kind $args"
    if {[info exists generated($key)]} { return $generated($key) }
    # the generators draw wrongly unless the units are internal
    units internal
    switch $kind {
        nfet { set c [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 {*}$args guard 1 viagb 100] }
        pfet { set c [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 {*}$args guard 1 viagb 100] }
        res  { set c [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 {*}$args wmax 5.73 viagb 100] }
        cap  { set c [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6.92 l 6.92] }
    }
    set generated($key) $c
    units microns
    return $c
}

# MIM unit, local coordinates: met3 plate +-4.39 x +-3.66, capm -4.19..2.73 x +-3.46,
# top-plate met4 -3.995..2.535 x +-3.265, bottom-plate via3 strip 3.89..4.37 x +-3.6.
set cap_strip_x 3.4

# ROW CELLS
# Devices stand in one row with their bottoms at y = 0. Every pin is taken up on met2 to a
# met3 track of its net above the row; a track that is a port spans the whole cell.

proc pin {net x y kind} { return [list $net $x $y $kind] }

# nx by ny MIM units centred from (x0, y0): bottom plates joined on met3, top plates on met4
# through straps in the row gaps. Returns the two pins, the top and the right edge.
proc cap_block {name nx ny x0 y0 nets} {
    global cap_strip_x
    set c [device_cell cap]
    set px 10.78
    set py 9.32
    for {set j 0} {$j < $ny} {incr j} {
        for {set i 0} {$i < $nx} {incr i} {
            set ux [expr {$x0 + $i * $px}]
            set uy [expr {$y0 + $j * $py}]
            place $c $ux $uy "${name}_${j}_${i}"
            if {$i > 0} { rect m3 [expr {$ux - $px + 4.0}] [expr {$uy - 1.0}] [expr {$ux - 4.0}] [expr {$uy + 1.0}] }
            if {$j > 0} { rect m3 [expr {$ux - 3.0}] [expr {$uy - $py + 3.3}] [expr {$ux + 1.0}] [expr {$uy - 3.3}] }
            if {$j > 0} { rect m4 [expr {$ux - 3.0}] [expr {$uy - $py + 3.0}] [expr {$ux + 1.0}] [expr {$uy - 3.0}] }
        }
        if {$j > 0} {
            set sy [expr {$y0 + ($j - 0.5) * $py}]
            hwire m4 $sy [expr {$x0 - 3.0}] [expr {$x0 + ($nx - 1) * $px + 1.0}] 1.4
        }
    }
    lassign $nets ntop nbottom
    set ux [expr {$x0 + ($nx - 1) * $px}]
    set uy [expr {$y0 + ($ny - 1) * $py}]
    # top plate: met4 up to a landing clear of the capm spacing to met3
    set lx [expr {$ux - 1.0}]
    set ly [expr {$uy + 3.46 + 1.34 + 0.3}]
    vwire m4 $lx [expr {$uy + 3.0}] [expr {$ly + 0.22}] 1.0
    if {$ny == 1 && $nx > 1} {
        # a single row has no gap strap: its top plates join on a met4 line above it
        for {set i 0} {$i < $nx - 1} {incr i} {
            vwire m4 [expr {$x0 + $i * $px - 1.0}] [expr {$uy + 3.0}] [expr {$ly + 0.22}] 1.0
        }
        hwire m4 $ly [expr {$x0 - 1.5}] [expr {$lx + 0.5}] 1.0
    }
    set pins [list [pin $ntop $lx $ly v3] [pin $nbottom [expr {$ux + $cap_strip_x}] [expr {$uy + 3.2}] v2]]
    return [list $pins [expr {$uy + 3.66}] [expr {$ux + 4.39}]]
}

proc build_row {cell devices track_order ports} {
    global cap_strip_x
    cellname create $cell
    load $cell
    set gap 2.0
    set x 0.0
    set pins {}
    set top 0.0
    set over {}
    foreach device $devices {
        lassign $device name kind params nets
        switch $kind {
            nfet - pfet {
                lassign $params w l nf
                set c [device_cell $kind w $w l $l nf $nf]
                lassign [half_size $c] hw hh
                set margin [expr {$kind eq "pfet" ? 0.3 : 0.0}]
                set cx [expr {$x + $margin + $hw}]
                set cy [expr {$margin + $hh}]
                place $c $cx $cy $name
                lassign $nets nd ng ns nb
                set pitch [expr {$l + 0.29}]
                for {set i 0} {$i <= $nf} {incr i} {
                    set sx [expr {$cx + ($i - $nf / 2.0) * $pitch}]
                    lappend pins [pin [expr {$i % 2 ? $ns : $nd}] $sx $cy v1]
                }
                # gate pads joined by a bar that ends in a via left of the ring
                set gy1 [expr {$cy + $hh - 0.625}]
                set gy2 [expr {$cy + $hh - 0.395}]
                set gx [expr {$cx - $hw - 0.45}]
                set glast [expr {$cx + ($nf / 2.0 - 0.5) * $pitch + 0.145}]
                rect m1 [expr {$gx - 0.13}] $gy1 $glast $gy2
                # the lower gate pads are too small alone for the metal1 area rule
                for {set j 0} {$j < $nf} {incr j} {
                    set gc [expr {$cx + ($j + 0.5 - $nf / 2.0) * $pitch}]
                    rect m1 [expr {$gc - 0.145}] [expr {$cy - $hh + 0.3}] [expr {$gc + 0.145}] [expr {$cy - $hh + 0.625}]
                }
                lappend pins [pin $ng $gx [expr {($gy1 + $gy2) / 2.0}] v1]
                # body tap bar, taken out to the right of the ring
                set bx [expr {$cx + $hw + 0.45}]
                set by [expr {$cy - $hh}]
                rect m1 [expr {$cx + $hw - 0.3}] [expr {$by - 0.115}] [expr {$bx + 0.13}] [expr {$by + 0.115}]
                lappend pins [pin $nb $bx $by v1]
                set x [expr {$cx + $hw + $margin + $gap}]
                set top [expr {max($top, $cy + $hh + $margin)}]
            }
            res {
                lassign $params w l
                set c [device_cell res w $w l $l]
                lassign [half_size $c] hw hh
                set cx [expr {$x + $hw}]
                set cy $hh
                place $c $cx $cy $name
                lassign $nets na nb nbody
                set dx [expr {$w > 1.5 ? 0.5 : 0.25}]
                lappend pins [pin $na [expr {$cx - $dx}] [expr {$cy + $hh - 1.65}] v1]
                lappend pins [pin $nb [expr {$cx + $dx}] [expr {$cy - $hh + 1.65}] v1]
                set bx [expr {$cx + $hw + 0.45}]
                set by [expr {$cy - $hh}]
                rect m1 [expr {$cx + $hw - 0.3}] [expr {$by - 0.115}] [expr {$bx + 0.13}] [expr {$by + 0.115}]
                lappend pins [pin $nbody $bx $by v1]
                set x [expr {$cx + $hw + $gap}]
                set top [expr {max($top, $cy + $hh)}]
            }
            capblock {
                lassign $params nx ny
                lassign [cap_block $name $nx $ny [expr {$x + 4.39}] 3.66 $nets] cpins ctop cright
                lappend pins {*}$cpins
                set x [expr {$cright + $gap}]
                set top [expr {max($top, $ctop)}]
            }
            capover {
                lappend over $device
            }
        }
    }
    set width $x

    # TRACKS
    # Over a row of transistors alone they start close above it, so the risers stay short.
    set base [expr {$top + ($top > 10.0 ? 2.5 : 1.5)}]
    set pitch 0.9
    set k 0
    array set track_y {}
    foreach net $track_order {
        set track_y($net) [expr {$base + $k * $pitch}]
        incr k
    }
    set height [expr {$base + ($k - 1) * $pitch + 0.2}]

    # CAPACITORS OVER THE TRACKS, at the right end, 1.5 um clear of the top track
    set over_left $width
    foreach device $over {
        lassign $device name kind params nets
        lassign $params nx ny
        # moved right until neither of its pins lands on a riser of the row
        set x0 [expr {$width - $gap - 4.39 - ($nx - 1) * 10.78}]
        set taken {}
        foreach p $pins { lappend taken [lindex $p 1] }
        while 1 {
            set last [expr {$x0 + ($nx - 1) * 10.78}]
            set clear 1
            foreach t $taken {
                foreach q [list [expr {$last - 1.0}] [expr {$last + $cap_strip_x}]] {
                    if {abs($t - $q) < 0.7} { set clear 0 }
                }
            }
            if {$clear} break
            set x0 [expr {$x0 + 0.05}]
        }
        set width [expr {max($width, $last + 4.39 + 1.0)}]
        set over_left [expr {$x0 - 4.39}]
        lassign [cap_block $name $nx $ny $x0 [expr {$height + 1.5 + 3.66}] $nets] cpins ctop cright
        lappend pins {*}$cpins
        set height [expr {$ctop + 1.7}]
    }
    array set span {}
    foreach p $pins {
        lassign $p net px py kind
        if {![info exists track_y($net)]} { error "$cell: net $net has no track" }
        if {[info exists span($net)]} {
            lassign $span($net) a b
            set span($net) [list [expr {min($a, $px)}] [expr {max($b, $px)}]]
        } else {
            set span($net) [list $px $px]
        }
        set ty $track_y($net)
        switch $kind {
            v1 { via1 $px $py }
            v2 { via2 $px $py }
            v3 { via3 $px $py; via2 $px $py }
        }
        vwire m2 $px $py $ty 0.26
        via2 $px $ty
    }
    foreach net $track_order {
        if {[lsearch $ports $net] >= 0} {
            set a -1.0
            set b [expr {$width - 1.0}]
        } else {
            lassign $span($net) a b
            set a [expr {$a - 0.3}]
            set b [expr {$b + 0.3}]
        }
        hwire m3 $track_y($net) $a $b 0.4
    }
    save $cell
    return [list $width $height [array get track_y] $over_left]
}

# BOOTSTRAPPED SWITCH
# The tracks start just above the transistors, with the switch's own nodes lowest, so that
# the risers of gate, boost and bottom plate stay short, and none of them runs beside A or B.
# The boost capacitor stands over the tracks with a grounded track between it and B. A
# drawing with the capacitor in the row and 21 um risers put 27 to 39 fF on those nodes and
# moved the chain's dc level (doc/notes/int1-extracted-dc.md).

set bsw_devices {
    {xmpi pfet {0.84 0.15 1} {ckb CK VDDA VDDA}}
    {xmni nfet {0.42 0.15 1} {ckb CK VSS VSS}}
    {xmgp pfet {1 0.15 1} {mid ckb VDDA VDDA}}
    {xmg2 nfet {0.84 0.15 1} {mid ckb VSS VSS}}
    {xmg1 nfet {0.84 0.15 1} {gate VDDA mid VSS}}
    {xmcb nfet {0.42 0.15 1} {bottom ckb VSS VSS}}
    {xmzp pfet {0.42 0.15 1} {ctrl CK VDDA VDDA}}
    {xmzn nfet {0.42 0.15 1} {ctrl CK bottom VSS}}
    {xmzg nfet {0.42 0.15 1} {ctrl gate bottom VSS}}
    {xmct pfet {1 0.15 1} {VDDA gate boost boost}}
    {xmtg pfet {2 0.15 1} {gate ctrl boost boost}}
    {xmin nfet {1 0.15 1} {bottom gate R VSS}}
    {xmsw nfet {4 0.15 1} {A gate B VSS}}
    {xcb capover {2 1} {boost bottom}}
}
set bsw_tracks {gate boost bottom ctrl mid ckb CK VDDA R A B VSS}
set bsw_info [build_row bswr $bsw_devices $bsw_tracks {CK VDDA VSS R A B}]

# AMPLIFIER AND ITS RESISTORS
# Input pair as A B B A between dummies, mirror pair as A B B A, the Miller array and its
# nulling resistor at the right.

set ota_devices {
    {xmd1 nfet {10 1.5 2} {VSS VSS VSS VSS}}
    {xm1a nfet {10 1.5 2} {d1 SI tail VSS}}
    {xm2a nfet {10 1.5 2} {n1 VCM tail VSS}}
    {xm2b nfet {10 1.5 2} {n1 VCM tail VSS}}
    {xm1b nfet {10 1.5 2} {d1 SI tail VSS}}
    {xmd2 nfet {10 1.5 2} {VSS VSS VSS VSS}}
    {xmb nfet {4 1 1} {IB1 IB1 VSS VSS}}
    {xmt nfet {8 1 2} {tail IB1 VSS VSS}}
    {xm7 nfet {14 1 4} {V1 IB1 VSS VSS}}
    {xm3a pfet {8 0.5 1} {d1 d1 VDDA VDDA}}
    {xm4a pfet {8 0.5 1} {n1 d1 VDDA VDDA}}
    {xm4b pfet {8 0.5 1} {n1 d1 VDDA VDDA}}
    {xm3b pfet {8 0.5 1} {d1 d1 VDDA VDDA}}
    {xm6 pfet {14 0.5 8} {V1 n1 VDDA VDDA}}
    {xrg res {2 0.51} {S SI VSS}}
    {xrz res {1 7} {n1 nz VSS}}
    {xcc capblock {11 2} {nz V1}}
}
set ota_tracks {VDDA VSS IB1 VCM tail d1 n1 nz SI V1 S}
set ota_info [build_row ota $ota_devices $ota_tracks {VDDA VSS IB1 VCM V1 S}]

# The kit's generator leaves a 10 nm sliver of xhrpoly under 0.35 um (P+ poly.1a) at
# w = 2, l = 0.5, so xrg is drawn 0.51 long.

# MAIN CAPACITOR ARRAY
# 25 x 25 units: a ring of dummies around a 23 x 23 core. C_dac and C_fb fill a 7 x 7 block
# at the centre by columns (DL F DL DL DL F DL, with F at the middle of both DL edge
# columns). C_d stands in two point-symmetric columns at the core's sides. The dummy column
# under the block carries DL and F out to the switches below, and the one over it carries the
# links that join Y's two halves.

proc unit_net {r c} {
    if {$r == 0 || $r == 24 || $c == 0 || $c == 24} { return VSS }
    if {($r == 1 || $r == 23) && ($c == 1 || $c == 23)} { return VSS }
    if {$c == 12 && ($r <= 8 || $r >= 16)} { return VSS }
    if {$r >= 9 && $r <= 15 && $c >= 9 && $c <= 15} {
        if {$r == 12 && ($c == 9 || $c == 15)} { return F }
        if {$c == 10 || $c == 14} { return F }
        return DL
    }
    if {$c == 1 && $r >= 8 && $r <= 17} { return D }
    if {$c == 23 && $r >= 7 && $r <= 16} { return D }
    return Y
}

# Gaps of 3 um leave room for a grounded met3 line 1.34 um clear of both neighbours' capm.
set px 11.78
set py 10.32
proc ux {c} { global px; return [expr {$c * $px}] }
proc uy {r} { global py; return [expr {$r * $py}] }
cellname create cap_array
load cap_array
set cap [device_cell cap]
array set count {}
for {set r 0} {$r <= 24} {incr r} {
    for {set c 0} {$c <= 24} {incr c} {
        set x [ux $c]
        set y [uy $r]
        set net [unit_net $r $c]
        place $cap $x $y "xu_${r}_${c}"
        if {[info exists count($net)]} { incr count($net) } else { set count($net) 1 }
        if {$net eq "VSS"} {
            # dummy: top plate tied to its bottom plate
            rect m4 [expr {$x + 2.4}] [expr {$y - 1.0}] [expr {$x + 4.0}] [expr {$y + 1.0}]
        }
        if {$c < 24 && [unit_net $r [expr {$c + 1}]] eq $net} {
            rect m3 [expr {$x + 4.0}] [expr {$y - 1.0}] [expr {$x + $px - 4.0}] [expr {$y + 1.0}]
        }
        # DL and F join through met2 spines, so no met3 of theirs lies under an S strap
        if {$r < 24 && [unit_net [expr {$r + 1}] $c] eq $net && $net ne "DL" && $net ne "F"} {
            if {$net eq "VSS" && $c == 12} {
                rect m3 [expr {$x - 4.0}] [expr {$y + 3.3}] [expr {$x + 4.0}] [expr {$y + $py - 3.3}]
            } else {
                rect m3 [expr {$x + 0.3}] [expr {$y + 3.3}] [expr {$x + 2.3}] [expr {$y + $py - 3.3}]
            }
        }
    }
}
foreach {net n} {Y 440 DL 33 F 16 D 20 VSS 116} {
    if {$count($net) != $n} { error "array: $net has $count($net) units, not $n" }
}

# S: top plates joined by met4 straps in the core's row gaps
for {set r 1} {$r <= 22} {incr r} {
    set y [expr {($r + 0.5) * $py}]
    set x1 [expr {[ux 1] - 3.8}]
    set x2 [expr {[ux 23] - 1.0}]
    hwire m4 $y $x1 $x2 1.4
}
for {set r 1} {$r <= 23} {incr r} {
    for {set c 1} {$c <= 23} {incr c} {
        if {[unit_net $r $c] eq "VSS"} continue
        set x [ux $c]
        set y [uy $r]
        if {$r < 23} { rect m4 [expr {$x - 3.8}] [expr {$y + 3.0}] [expr {$x - 1.0}] [expr {$y + $py / 2.0}] }
        if {$r > 1} { rect m4 [expr {$x - 3.8}] [expr {$y - $py / 2.0}] [expr {$x - 1.0}] [expr {$y - 3.0}] }
    }
}

# grounded ring around the block, joined to the dummy columns above and below it
set ring_x1 [expr {[ux 8] + 5.0}]
set ring_x2 [expr {[ux 15] + 5.6}]
set ring_y1 [expr {8.5 * $py}]
set ring_y2 [expr {15.5 * $py}]
hwire m3 $ring_y1 $ring_x1 $ring_x2 0.6
hwire m3 $ring_y2 $ring_x1 $ring_x2 0.6
vwire m3 [expr {$ring_x1 + 0.3}] [expr {$ring_y1 - 0.3}] [expr {$ring_y2 + 0.3}] 0.6
vwire m3 [expr {$ring_x2 - 0.3}] [expr {$ring_y1 - 0.3}] [expr {$ring_y2 + 0.3}] 0.6
rect m3 [expr {[ux 12] - 1.0}] [expr {[uy 8] + 3.3}] [expr {[ux 12] + 1.0}] $ring_y1
rect m3 [expr {[ux 12] - 1.0}] $ring_y2 [expr {[ux 12] + 1.0}] [expr {[uy 16] - 3.3}]

# DL and F spines under the block
set sx $cap_strip_x
foreach {c net} {9 DL 10 F 12 DL 14 F 15 DL} {
    set x [expr {[ux $c] + $sx}]
    set bottom [expr {$net eq "DL" ? [uy 9] - 2.0 : [uy 9] - 1.0}]
    vwire m2 $x $bottom [expr {[uy 15] + 0.3}] 0.3
    for {set r 9} {$r <= 15} {incr r} {
        if {[unit_net $r $c] eq $net} { via2 $x [uy $r] }
    }
}
set dl_link [expr {[uy 9] - 2.0}]
set f_link [expr {[uy 9] - 1.0}]
hwire m1 $dl_link [expr {[ux 9] + $sx - 0.2}] [expr {[ux 15] + $sx + 0.2}] 0.3
foreach c {9 12 15} { via1 [expr {[ux $c] + $sx}] $dl_link }
set f_exit [expr {[ux 12] + 2.4}]
set dl_exit [expr {[ux 12] + $sx}]
set guard_x [expr {[ux 12] + 4.1}]
hwire m1 $f_link [expr {[ux 10] + $sx - 0.2}] [expr {[ux 14] + $sx + 0.2}] 0.3
foreach x [list [expr {[ux 10] + $sx}] [expr {[ux 14] + $sx}] $f_exit] { via1 $x $f_link }

# exits under the dummy column, with a grounded line beside DL
set exit_bottom -5.0
vwire m2 $f_exit $exit_bottom $f_link 0.3
vwire m2 $dl_exit $exit_bottom $dl_link 0.3
vwire m2 $guard_x $exit_bottom [expr {[uy 8] + 3.4}] 0.3
for {set r 0} {$r <= 8} {incr r} { via2 $guard_x [uy $r] }

# Y halves joined under the upper dummy column
for {set r 16} {$r <= 23} {incr r} {
    set y [uy $r]
    hwire m2 $y [expr {[ux 11] + $sx}] [expr {[ux 13] + $sx}] 0.3
    via2 [expr {[ux 11] + $sx}] $y
    via2 [expr {[ux 13] + $sx}] $y
}
set y_exit [expr {[ux 4] + $sx}]
via2 $y_exit [expr {[uy 1] - 3.0}]
vwire m2 $y_exit $exit_bottom [expr {[uy 1] - 3.0}] 0.3

# C_d leaves at both sides
set d_left -6.0
set d_right [expr {[ux 24] + 4.39 + 1.5}]
via2 [expr {[ux 1] + $sx}] [uy 12]
hwire m2 [uy 12] $d_left [expr {[ux 1] + $sx}] 0.3
via2 [expr {[ux 23] + $sx}] [uy 12]
hwire m2 [uy 12] [expr {[ux 23] + $sx}] $d_right 0.3
save cap_array

# TOP CELL
cellname create int1
load int1
place cap_array 0 0 xarray

lassign $bsw_info bsw_width bsw_height bsw_tracks bsw_cap_left
array set bt $bsw_tracks
lassign $ota_info ota_width ota_height ota_tracks
array set ot $ota_tracks

# switches below the array, B tracks on one line, their boost capacitors above it
set y_b [expr {-9.0 - ($bsw_height - $bt(B) - 0.2)}]
set y_sw [expr {$y_b - $bt(B)}]
set sw_gap 4.0
set x_sf1 [expr {$f_exit - 3.0 - $bsw_width}]
set x_sf2 [expr {$dl_exit + 4.0}]
set x_sy [expr {$x_sf1 - $sw_gap - $bsw_width}]
set x_sd1 [expr {$x_sy - $sw_gap - $bsw_width}]
set x_sd2 [expr {$d_right - 4.0}]
# each exit meets its switch's B track left of the boost capacitor
if {$y_exit < $x_sy || $y_exit > $x_sy + $bsw_cap_left - 1.0} { error "xsy misses the Y line" }
if {$d_left < $x_sd1 || $d_left > $x_sd1 + $bsw_cap_left - 1.0} { error "xsd1 misses the C_d line" }
if {$x_sd2 < $x_sf2 + $bsw_width + $sw_gap} { error "xsd2 overlaps xsf2" }
set switches [list xsd1 $x_sd1 xsy $x_sy xsf1 $x_sf1 xsf2 $x_sf2 xsd2 $x_sd2]
foreach {name x} $switches { place bswr $x $y_sw $name }

# switch B nodes
via2 $d_left $y_b
via2 $d_right $y_b
vwire m2 $d_left $y_b [uy 12] 0.3
vwire m2 $d_right $y_b [uy 12] 0.3
set y_d -6.0
hwire m3 $y_d $d_left $d_right 0.6
via2 $d_left $y_d
via2 $d_right $y_d
vwire m2 $y_exit $y_b $exit_bottom 0.3
via2 $y_exit $y_b
vwire m2 $f_exit $y_b $exit_bottom 0.3
via2 $f_exit $y_b
hwire m3 $y_b [expr {$x_sf1 + $bsw_width - 1.5}] [expr {$x_sf2 - 0.5}] 0.4

# SUPPLY, BIAS AND CLOCK BUSES
# The bus runs the whole width, so neighbours couple some 29 fF. Grounded lines keep the clocks
# off VCM, the OTA's reference input, and off IB1, its bias.
set bus_order {VSS VDDA P1 P2 P1E P2E shield VCM shield V1 V2 shield IB1 shield P1B P1EB P2B P2EB}
set bus_top [expr {$y_sw - 2.5}]
set bus_left -80.0
set x_amp_bus [expr {$x_sd2 + $bsw_width + 3.0}]
set bus_right [expr {$x_amp_bus + 10.0}]
set shield_x [expr {$bus_left + 3.0}]
array set bus {}
set shields {}
set k 0
foreach net $bus_order {
    set y [expr {$bus_top - $k * 1.2}]
    hwire m3 $y $bus_left $bus_right 0.6
    if {$net eq "shield"} {
        lappend shields $y
    } else {
        set bus($net) $y
        port_label $net m3 $bus_left [expr {$y - 0.3}] [expr {$bus_left + 2.0}] [expr {$y + 0.3}]
    }
    incr k
}
set bus_bottom [expr {$bus_top - $k * 1.2}]

# shields to VSS at the left end
vwire m2 $shield_x $bus(VSS) [lindex $shields end] 0.3
via2 $shield_x $bus(VSS)
foreach y $shields { via2 $shield_x $y }

# DL down to its port, the grounded line to VSS
vwire m2 $dl_exit [expr {$bus_bottom - 1.0}] $exit_bottom 0.3
port_label DL m2 [expr {$dl_exit - 0.15}] [expr {$bus_bottom - 1.0}] [expr {$dl_exit + 0.15}] [expr {$bus_bottom + 0.0}]
vwire m2 $guard_x $bus(VSS) $exit_bottom 0.3
via2 $guard_x $bus(VSS)

# risers from the buses to a cell's track
proc riser {x net y_track} {
    global bus
    vwire m4 $x $bus($net) $y_track 0.5
    via3 $x $bus($net)
    via3 $x $y_track
}

# clock, boost reference and input of each switch
set switch_nets {
    xsd1 {P1 VCM VCM} xsy {P2E VCM V1} xsf1 {P1 VCM VCM} xsf2 {P2 V2 V2} xsd2 {P2 V1 V1}
}
foreach {name x} $switches {
    lassign [dict get $switch_nets $name] clock reference input
    riser [expr {$x + 1.0}] $clock [expr {$y_sw + $bt(CK)}]
    riser [expr {$x + 2.0}] VDDA [expr {$y_sw + $bt(VDDA)}]
    riser [expr {$x + 3.0}] VSS [expr {$y_sw + $bt(VSS)}]
    riser [expr {$x + 4.0}] $reference [expr {$y_sw + $bt(R)}]
    riser [expr {$x + 5.0}] $input [expr {$y_sw + $bt(A)}]
}

# array ring to VSS: up between two switches, then onto a met3 bridge of the lower ring
set x_ring [expr {$x_sy + $bsw_width + $sw_gap / 2.0 - 0.5}]
set ring_unit [expr {round(($x_ring - 5.9) / $px)}]
set x_land [expr {[ux $ring_unit] + 5.9}]
set y_jog -4.6
vwire m4 $x_ring $bus(VSS) $y_jog 0.8
hwire m4 $y_jog [expr {min($x_ring, $x_land) - 0.4}] [expr {max($x_ring, $x_land) + 0.4}] 0.8
vwire m4 $x_land $y_jog 0.0 0.8
via3 $x_ring $bus(VSS)
via3 $x_land 0.0

# AMPLIFIER AND OFFSET SWITCH ABOVE THE ARRAY
# Both are flipped so that their S and V1 tracks face the array on one line.
set y_s [expr {[uy 24] + 3.66 + 3.0}]
set x_ota 0.0
set y_ota [expr {$y_s + $ot(S)}]
units internal
box values 0 0 0 0
getcell ota v child 0 0 parent [expr {round($x_ota * 200)}] [expr {round($y_ota * 200)}]
identify xamp
set x_cds [expr {$x_ota - 6.0 - $bsw_width}]
set y_cds [expr {$y_s + $bt(B)}]
box values 0 0 0 0
getcell bswr v child 0 0 parent [expr {round($x_cds * 200)}] [expr {round($y_cds * 200)}]
identify xscds
units microns
if {abs(($y_ota - $ot(V1)) - ($y_cds - $bt(A))) > 0.001} { error "V1 tracks do not line up" }
hwire m3 $y_s [expr {$x_cds + $bsw_width - 1.5}] [expr {$x_ota - 0.5}] 0.4
hwire m3 [expr {$y_ota - $ot(V1)}] [expr {$x_cds + $bsw_width - 1.5}] [expr {$x_ota - 0.5}] 0.4

# S up from the top strap
set x_s [expr {[ux 5] + $px / 2.0}]
vwire m4 $x_s [expr {22.5 * $py}] $y_s 0.8
via3 $x_s $y_s

# amplifier supplies and bias down the right side
set k 0
foreach net {VDDA VSS IB1 VCM V1} {
    set x [expr {$x_amp_bus + $k * 1.5}]
    set y [expr {$y_ota - $ot($net)}]
    hwire m3 $y [expr {$x_ota + $ota_width - 1.5}] [expr {$x + 0.25}] 0.4
    riser $x $net $y
    incr k
}

# offset switch clock and supplies down the left side
set k 0
foreach {net track} {P1E CK VDDA VDDA VSS VSS VCM R} {
    set x [expr {$x_cds - 4.0 - $k * 1.5}]
    set y [expr {$y_cds - $bt($track)}]
    hwire m3 $y [expr {$x - 0.25}] [expr {$x_cds - 0.5}] 0.4
    riser $x $net $y
    incr k
}

# PORTS ON THE AMPLIFIER SIDE
port_label V1 m3 [expr {$x_ota + 1.0}] [expr {$y_ota - $ot(V1) - 0.2}] [expr {$x_ota + 3.0}] [expr {$y_ota - $ot(V1) + 0.2}]

save int1
gds write [file join $out int1.gds]
puts "int1 written: bsw $bsw_width x $bsw_height, ota $ota_width x $ota_height"
quit -noprompt
