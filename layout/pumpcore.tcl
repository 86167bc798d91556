set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
cd $out
drc off
load pumpcore -force
snap internal

# drawing helpers

proc rect {layer x0 y0 x1 y1} {
    box values [expr {min($x0,$x1)}]um [expr {min($y0,$y1)}]um [expr {max($x0,$x1)}]um [expr {max($y0,$y1)}]um
    paint $layer
}

proc hwire {layer x0 x1 y width} {
    set h [expr {$width / 2.0}]
    rect $layer $x0 [expr {$y - $h}] $x1 [expr {$y + $h}]
}

proc vwire {layer y0 y1 x width} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y0 [expr {$x + $h}] $y1
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack from metal level lo to hi (1 = Metal1 ... 7 = TopMetal2)
proc stack {x y lo hi} {
    set pad {0 0.42 0.42 0.42 0.42 0.9 1.64 2.1}
    if {$hi == 7} { lset pad 6 2.1 }
    set cut {0 0.22 0.22 0.22 0.22 0.64 1.9}
    set metal {0 metal1 metal2 metal3 metal4 metal5 metal6 metal7}
    for {set k $lo} {$k <= $hi} {incr k} {
        square [lindex $metal $k] $x $y [lindex $pad $k]
    }
    for {set k $lo} {$k < $hi} {incr k} {
        square via$k $x $y [lindex $cut $k]
    }
}

# Metal2 of a device stripe up to a Metal3 pad; the stripe's own Metal2 holds the via
proc tap2 {x y} {
    square via2 $x $y 0.2
    square metal3 $x $y 0.42
}

# gate contact up through the open top side of the guard ring to a Metal3 pad above the device
proc tapgate {name} {
    set g [pin $name G]
    set params [cellname property [instance list celldef $name] parameters]
    if {[dict get $params botc] && ![dict get $params conn_gates]} {
        set d [pin $name D]
        # widen the unused bottom poly contact's Metal1 sideways to its minimum area (M1.d)
        set yb [expr {2.0 * [lindex $d 1] - [lindex $g 1]}]
        hwire metal1 [expr {[lindex $g 0] - 0.3}] [expr {[lindex $g 0] + 0.3}] $yb 0.16
    }
    set x [lindex $g 0]
    set yv [expr {[top $name] + 0.5}]
    rect metal1 [expr {$x - 0.15}] [lindex $g 1] [expr {$x + 0.15}] [expr {$yv + 0.21}]
    stack $x $yv 1 3
    return $yv
}

proc place {name type params x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sg13g2::$type $name {*}$params
}

proc pin {name label} {
    goto $name/$label
    set b [box values]
    return [list [expr {[lindex $b 0]}] [expr {[lindex $b 1]}]]
}

proc pinx {name label} { return [lindex [pin $name $label] 0] }
proc piny {name label} { return [lindex [pin $name $label] 1] }

# leftmost and rightmost riser on each track, so that a track is drawn only where it is used
proc note {y x} {
    global reach
    set key [format %.3f $y]
    if {[info exists reach($key)]} {
        lassign $reach($key) lo hi
        set reach($key) [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        set reach($key) [list $x $x]
    }
}

# Metal2 stripes of devices narrower than 0.7 um fall short of M2.d (0.144 um^2): lengthen them
proc stretch2 {name} {
    foreach terminal {S D} {
        set p [pin $name $terminal]
        vwire metal2 [expr {[lindex $p 1] - 0.38}] [expr {[lindex $p 1] + 0.38}] [lindex $p 0] 0.2
    }
}

# device terminal on M2 up to M3, then a Metal4 riser at x + dx to the track at ytrack
proc riser {x y dx ytrack {gate ""}} {
    if {$gate ne ""} {
        set y [tapgate $gate]
    } else {
        tap2 $x $y
    }
    set xr [expr {$x + $dx}]
    if {$dx != 0} { hwire metal3 $x $xr $y 0.42 }
    stack $xr $y 3 4
    vwire metal4 $y $ytrack $xr 0.3
    stack $xr $ytrack 3 4
    note $ytrack $xr
}

# isolated p-well tub: nBuLay under an NWell ring with its tap ring, as the kit draws it
proc tub {x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    sg13g2::hvdeep_nwell_draw

    # widen the tap ring so its ThickGateOx meets TGO.f (0.86 um), and its n-well with it (NW.e1)
    foreach {a b} {-0.855 -0.805 0.745 0.795} {
        rect nwell [expr {$x0 + $a}] [expr {$y0 - 0.855}] [expr {$x0 + $b}] [expr {$y1 + 0.855}]
        rect nwell [expr {$x1 - $b}] [expr {$y0 - 0.855}] [expr {$x1 - $a}] [expr {$y1 + 0.855}]
        rect nwell [expr {$x0 - 0.855}] [expr {$y0 + $a}] [expr {$x1 + 0.855}] [expr {$y0 + $b}]
        rect nwell [expr {$x0 - 0.855}] [expr {$y1 - $b}] [expr {$x1 + 0.855}] [expr {$y1 - $a}]
    }
    foreach {a b} {-0.235 -0.185 0.125 0.175} {
        rect hvnsd [expr {$x0 + $a}] [expr {$y0 - 0.235}] [expr {$x0 + $b}] [expr {$y1 + 0.235}]
        rect hvnsd [expr {$x1 - $b}] [expr {$y0 - 0.235}] [expr {$x1 - $a}] [expr {$y1 + 0.235}]
        rect hvnsd [expr {$x0 - 0.235}] [expr {$y0 + $a}] [expr {$x1 + 0.235}] [expr {$y0 + $b}]
        rect hvnsd [expr {$x0 - 0.235}] [expr {$y1 - $b}] [expr {$x1 + 0.235}] [expr {$y1 - $a}]
    }
    rect pwell [expr {$x0 + 0.8}] [expr {$y0 + 0.8}] [expr {$x1 - 0.8}] [expr {$y1 - 0.8}]
}

# bridge the guard ring of a device to its tub ring on Metal1 at height y
proc bridge {xring xguard y} {
    hwire metal1 $xring $xguard $y 0.3
}

# the generator joins the rows of a 2x2 cap array, the columns are joined here
proc joincolumns {name size} {
    set xm [expr {([left $name] + [right $name]) / 2.0}]
    set yl [expr {[bottom $name] + 0.3}]
    foreach row {0 1} {
        set yc [expr {$yl + 0.6 + $size / 2.0 + $row * ($size + 1.8)}]
        hwire metal5 [expr {$xm - 1.0}] [expr {$xm + 1.0}] $yc 1.0
        hwire metal6 [expr {$xm - 2.0}] [expr {$xm + 2.0}] $yc 1.64
    }
}

proc placeat {name type params x y} {
    place $name $type $params $x $y
    select cell $name
    move to ${x}um ${y}um
    select clear
}

proc bbox {name} {
    select cell $name
    set b [box values]
    select clear
    return $b
}

proc left {name} { return [lindex [bbox $name] 0] }
proc bottom {name} { return [lindex [bbox $name] 1] }
proc right {name} { return [lindex [bbox $name] 2] }
proc top {name} { return [lindex [bbox $name] 3] }

# join a small device's source to its guard ring on Metal1
proc source_to_ring {name} {
    set s [pin $name S]
    hwire metal1 [lindex $s 0] [expr {[right $name] - 0.46}] [lindex $s 1] 0.3
}

# an hv PMOS guard ring sits 0.77 um inside its cell's edge, behind the wider n-well
proc ring_inset {name} {
    return [expr {[string match *hv_pmos* [instance list celldef $name]] ? 0.77 : 0.46}]
}

# join an hv device's drain (left) or source (right) to its own guard ring on Metal1
proc drain_to_ring {name} {
    set d [pin $name D]
    hwire metal1 [expr {[left $name] + [ring_inset $name]}] [lindex $d 0] [lindex $d 1] 0.3
}

proc hv_source_to_ring {name} {
    set s [pin $name S]
    hwire metal1 [lindex $s 0] [expr {[right $name] - [ring_inset $name]}] [lindex $s 1] 0.3
}

# riser from a guard ring's bottom side at dx from the device's left edge
proc ring_riser {name dx ytrack} {
    set x [expr {[left $name] + $dx}]
    set y [expr {[bottom $name] + 0.46}]
    rect metal1 [expr {$x - 0.21}] [expr {$y - 0.36}] [expr {$x + 0.21}] [expr {$y + 0.08}]
    set y [expr {$y - 0.15}]
    stack $x $y 1 4
    vwire metal4 $y $ytrack $x 0.3
    stack $x $ytrack 3 4
    note $ytrack $x
}

# band rows, relative to the device row's bottom ty0
set track_offsets {vss -1.5 ven -2.2 p1b -2.9 p2b -3.6 ck1h -4.6 ck2h -5.6 vdd -6.6 s2 -7.5 s2b -8.2
    s4 -8.9 s4b -9.6 h2 -10.3 h4 -11.0 vhh -11.7}
set tm2_offsets {vdd -3.4 vout 0.8 n2 5.0 n1 9.2}

# one bootstrapped switch: S3, S6 in the tub ring of M, then S1 in its own tub
proc bootsw {prefix gx ty0 nf l dnet enet hgnet phbnet ck2net capx cbw {s6w 4} {s6l 0.5}} {
    upvar track track tm2 tm2 ends ends

    # S3 first, beside S6, to keep B short
    placeat ${prefix}s3 sg13_hv_nmos {w 6 l 0.45 nf 1 guard 1 viagate 0 gtc 0 full_metal 0} $gx [expr {$ty0 + 1.64}]
    set gx [expr {[right ${prefix}s3] + 2.2}]
    set capx [expr {$gx + $capx}]
    set tx0 [expr {$gx + 2.0 + $s6l}]
    set pitch [expr {$l > 0.5 ? 0.98 : 0.83}]

    # transfer switch and its tub
    placeat ${prefix}m sg13_hv_nmos [list w 5 l $l nf $nf guard 1 conn_gates 1 viagate 0 gtc 0 full_metal 0] [expr {$tx0 + 1.64}] [expr {$ty0 + 1.64}]
    set tx1 [expr {[right ${prefix}m] + 1.64}]
    set ty1 [expr {[top ${prefix}m] + 1.64}]
    tub $tx0 $ty0 $tx1 $ty1
    set d0 [pin ${prefix}m D0]
    set x0 [lindex $d0 0]
    set yc [lindex $d0 1]
    set yd [expr {$yc + 1.2}]
    set ye [expr {$yc - 1.2}]
    set xlast [expr {$x0 + $nf * $pitch}]

    # helper S6 in the ring's n-well, source at the drain strap
    # The kit grows nBuLay under any n-well wider than 3 um, so the wide well that holds S6 gets
    # drawn nBuLay joined to the tub's, to avoid a notch (NBL.b).
    rect nwell $gx [expr {$ty0 - 0.855}] [expr {$tx0 - 0.7}] [expr {$ty1 + 0.855}]
    rect dnwell [expr {$gx + 0.5}] $ty0 [expr {$tx0 + 1.0}] $ty1
    placeat ${prefix}s6 sg13_hv_pmos [list w $s6w l $s6l nf 1 guard 0 viagate 0 botc 0] $gx [expr {$yd - 2.62}]

    # drain and source straps
    for {set k 0} {$k <= $nf} {incr k 2} { tap2 [expr {$x0 + $k * $pitch}] $yd }
    for {set k 1} {$k < $nf} {incr k 2} { tap2 [expr {$x0 + $k * $pitch}] $ye }
    set s6s [pin ${prefix}s6 S]
    tap2 [lindex $s6s 0] $yd
    hwire metal3 [lindex $s6s 0] $xlast $yd 0.42
    hwire metal3 [expr {$x0 + $pitch}] [expr {$x0 + ($nf - 1) * $pitch}] $ye 0.42

    # guard ring and tub ring on the drain
    set xm [expr {[left ${prefix}m] + 0.46}]
    bridge [expr {$tx0 - 0.1}] [expr {$xm + 0.1}] $yd
    stack [expr {($tx0 + $xm) / 2.0}] $yd 1 3

    # drain and source to their nets
    foreach {net x y} [list $dnet $xlast $yd $enet [expr {$x0 + 1.5}] $ye] {
        if {$net eq "vdd"} {
            set yt [dict get $tm2 vdd]
        } else {
            set yt [dict get $tm2 $net]
        }
        stack $x $yt 4 7
        vwire metal4 $yt $y $x 0.4
        stack $x $y 3 4
    }

    # bootstrap node A and B tracks above the tubs
    set ya [expr {$ty1 + 3.0}]
    set yb [expr {$ty1 + 1.2}]
    set g [pin ${prefix}m G]
    riser [lindex $g 0] [lindex $g 1] 0 $ya ${prefix}m

    # S1 in its own tub on ven
    set sx0 [expr {$tx1 + 3.6}]
    placeat ${prefix}s1 sg13_hv_nmos {w 1 l 0.6 nf 1 guard 1 viagate 0 gtc 0 full_metal 0} [expr {$sx0 + 1.64}] [expr {$ty0 + 1.64}]
    set sx1 [expr {[right ${prefix}s1] + 1.64}]
    set sy1 [expr {[top ${prefix}s1] + 1.64}]
    tub $sx0 $ty0 $sx1 $sy1
    source_to_ring ${prefix}s1
    set s1d [pin ${prefix}s1 D]
    riser [lindex $s1d 0] [lindex $s1d 1] -0.5 $ya
    set s1g [pin ${prefix}s1 G]
    riser [lindex $s1g 0] [lindex $s1g 1] 0 [dict get $track $ck2net] ${prefix}s1
    set xs1 [expr {[left ${prefix}s1] + 0.46}]
    set yb1 [lindex $s1d 1]
    bridge [expr {$sx0 - 0.1}] [expr {$xs1 + 0.1}] $yb1
    set xv [expr {($sx0 + $xs1) / 2.0}]
    stack $xv $yb1 1 4
    vwire metal4 $yb1 [dict get $track ven] $xv 0.3
    stack $xv [dict get $track ven] 3 4
    note [dict get $track ven] $xv
    hwire metal3 [lindex $g 0] [expr {[lindex $s1d 0] - 0.5}] $ya 0.4

    # S3 on the substrate
    source_to_ring ${prefix}s3
    set s3d [pin ${prefix}s3 D]
    riser [lindex $s3d 0] [lindex $s3d 1] -0.5 $yb
    set s3g [pin ${prefix}s3 G]
    riser [lindex $s3g 0] [lindex $s3g 1] 0 [dict get $track $phbnet] ${prefix}s3
    ring_riser ${prefix}s3 2.1 [dict get $track vss]

    # S6 drain on B, gate from its lower contact
    set s6d [pin ${prefix}s6 D]
    riser [lindex $s6d 0] [lindex $s6d 1] -0.5 $yb
    set s6g [pin ${prefix}s6 G]
    riser [lindex $s6g 0] [lindex $s6g 1] 0 [dict get $track $hgnet] ${prefix}s6

    # C_B above, top plate A by TopMetal1, bottom plate B by Metal5
    set cy [expr {$ya + 1.3}]
    placeat ${prefix}cb cap_cmim [list w $cbw l $cbw] $capx $cy
    set xa [expr {$capx + 0.5 * ($cbw + 1.2)}]
    stack $xa $ya 3 6
    vwire metal6 $ya [expr {$cy + 2.0}] $xa 1.64
    set x6 [expr {[lindex $s6d 0] - 0.5}]
    set xb [expr {max($capx + 1.5, $x6 + 0.5)}]
    stack $xb $yb 3 5
    vwire metal5 $yb [expr {$cy + 1.0}] $xb 0.6
    hwire metal3 [expr {[lindex $s3d 0] - 0.5}] $xb $yb 0.42
    hwire metal4 $x6 $xb $yb 0.42

    # the next block starts past this switch's S1 tub and its C_B
    lappend ends [expr {max($sx1, [right ${prefix}cb] - 0.2)}]
    return [list $ya $cy]
}

# 2vdd clock generator: two buffers, two pump caps, the charging pair in a tub on vdd
proc boost {prefix gx ty0 innet inbnet outnet outbnet hinet capy} {
    upvar track track ends ends
    set y [expr {$ty0 + 1.64}]
    set yi [expr {$ty0 + 8.0}]
    set ylocal [dict create ia [expr {$ty0 + 8.0}] ib [expr {$ty0 + 8.7}] ba [expr {$ty0 + 9.4}] bb [expr {$ty0 + 10.1}]]

    # buffers
    set x $gx
    foreach {side inp mid out} [list a $innet ia ba b $inbnet ib bb] {
        foreach {stage type w g d} [list 1 sg13_lv_pmos 1 $inp $mid 2 sg13_lv_nmos 0.5 $inp $mid \
                                         3 sg13_lv_pmos 3 $mid $out 4 sg13_lv_nmos 1.5 $mid $out] {
            set name ${prefix}x$side$stage
            placeat $name $type [list w $w l 0.13 nf 1 guard 1 viagate 0 gtc 0 full_metal 0] $x $y
            if {$w < 0.7} { stretch2 $name }
            source_to_ring $name
            set supply [expr {$type eq "sg13_lv_pmos" ? "vdd" : "vss"}]
            ring_riser $name 1.86 [dict get $track $supply]
            set pd [pin $name D]
            riser [lindex $pd 0] [lindex $pd 1] -0.5 [dict get $ylocal $d]
            set pg [pin $name G]
            if {[dict exists $ylocal $g]} {
                riser [lindex $pg 0] [lindex $pg 1] 0 [dict get $ylocal $g] $name
            } else {
                riser [lindex $pg 0] [lindex $pg 1] 0 [dict get $track $g] $name
            }
            set x [expr {$x + 4.0}]
        }
    }
    foreach net {ia ib ba bb} {
        hwire metal3 [expr {$gx - 0.6}] [expr {$net eq "bb" ? $x + 5.7 : $x - 1.0}] [dict get $ylocal $net] 0.42
    }

    # charging pair, drains and bulk on vdd
    set tx0 [expr {$x + 1.5}]
    placeat ${prefix}ma sg13_hv_nmos {w 0.6 l 0.6 nf 1 guard 1 viagate 0 gtc 0 full_metal 0} [expr {$tx0 + 1.64}] $y
    placeat ${prefix}mb sg13_hv_nmos {w 0.6 l 0.6 nf 1 guard 1 viagate 0 gtc 0 full_metal 0} [expr {[right ${prefix}ma] + 1.0}] $y
    set tx1 [expr {[right ${prefix}mb] + 1.64}]
    set ty1 [expr {[top ${prefix}mb] + 1.64}]
    tub $tx0 $ty0 $tx1 $ty1
    stretch2 ${prefix}ma
    stretch2 ${prefix}mb
    foreach {name gnet snet} [list ${prefix}ma $outbnet $outnet ${prefix}mb $outnet $outbnet] {
        set pd [pin $name D]
        hwire metal1 [expr {[left $name] + 0.46}] [lindex $pd 0] [lindex $pd 1] 0.3
        set ps [pin $name S]
        riser [lindex $ps 0] [lindex $ps 1] 0.6 [dict get $track $snet]
        set pg [pin $name G]
        riser [lindex $pg 0] [lindex $pg 1] 0 [dict get $track $gnet] $name
    }
    set yr [expr {[bottom ${prefix}ma] + 0.46}]
    hwire metal1 [expr {[right ${prefix}ma] - 0.46}] [expr {[left ${prefix}mb] + 0.46}] [expr {$yr + 0.89}] 0.3
    set xr [expr {[left ${prefix}ma] + 0.46}]
    bridge [expr {$tx0 - 0.1}] [expr {$xr + 0.1}] [expr {$yr + 0.89}]
    set xv [expr {($tx0 + $xr) / 2.0}]
    stack $xv [expr {$yr + 0.89}] 1 4
    vwire metal4 [expr {$yr + 0.89}] [dict get $track vdd] $xv 0.3
    stack $xv [dict get $track vdd] 3 4
    note [dict get $track vdd] $xv

    # selector, n-wells on ckmax, placed past the top riser of the second pump cap
    set x [expr {$gx + 52.0}]
    foreach {name gnet snet} [list ${prefix}mc $outbnet $outnet ${prefix}md $outnet $outbnet] {
        placeat $name sg13_hv_pmos {w 1 l 0.5 nf 1 guard 1 viagate 0 gtc 0 full_metal 0} $x $y
        drain_to_ring $name
        set pd [pin $name D]
        riser [lindex $pd 0] [lindex $pd 1] -0.5 [dict get $track $hinet]
        set ps [pin $name S]
        riser [lindex $ps 0] [lindex $ps 1] 0.5 [dict get $track $snet]
        set pg [pin $name G]
        riser [lindex $pg 0] [lindex $pg 1] 0 [dict get $track $gnet] $name
        set x [expr {[right $name] + 1.2}]
    }
    set xnext $x

    # pump caps: 2x2 arrays of 16 um units, tops the 2vdd clocks, bottoms the buffer outputs
    set cx $gx
    foreach {cap net bottomnet} [list ca $outnet ba cb $outbnet bb] {
        placeat ${prefix}$cap cap_cmim {w 16 l 16 nx 2 ny 2 tconnect 1 bconnect 1} $cx $capy
        joincolumns ${prefix}$cap 16
        set xt [expr {$cx + ($cap eq "ca" ? 3.0 : 15.0)}]
        set yt [expr {$capy - 1.6}]
        stack $xt $yt 4 6
        vwire metal6 $yt [expr {$capy + 2.0}] $xt 1.64
        vwire metal4 $yt [dict get $track $net] $xt 0.3
        stack $xt [dict get $track $net] 3 4
        note [dict get $track $net] $xt
        set xb [expr {$cx + ($cap eq "ca" ? 10.5 : 1.5)}]
        set yb [dict get $ylocal $bottomnet]
        stack $xb $yb 3 5
        vwire metal5 $yb [expr {$capy + 1.0}] $xb 0.6
        set cx [expr {$cx + 35.6}]
    }
    lappend ends [expr {$cx - 0.6}] $xnext
    return $xnext
}

# level shifter: input pair, cross-coupled loads, output buffer; x and xb run above the devices
proc shifter {prefix gx ty0 innet inbnet outnet hinet} {
    upvar track track ends ends
    set y [expr {$ty0 + 1.64}]
    set nets [dict create in $innet inb $inbnet out $outnet vss vss vhh $hinet]
    set ylocal [dict create x [expr {$ty0 + 9.2}] xb [expr {$ty0 + 9.9}]]
    set reachx [dict create x {} xb {}]
    set x $gx
    foreach {stage type w l g d s} {
        n1 sg13_hv_nmos 4   0.45 in  xb  vss
        n2 sg13_hv_nmos 4   0.45 inb x   vss
        p1 sg13_hv_pmos 0.5 1    x   xb  vhh
        p2 sg13_hv_pmos 0.5 1    xb  x   vhh
        bp sg13_hv_pmos 2   0.5  xb  out vhh
        bn sg13_hv_nmos 1   0.6  xb  out vss
    } {
        set name ${prefix}$stage
        placeat $name $type [list w $w l $l nf 1 guard 1 viagate 0 gtc 0 full_metal 0] $x $y
        if {$w < 0.7} { stretch2 $name }
        hv_source_to_ring $name
        foreach {terminal net dx} [list S $s 0.5 D $d -0.5 G $g 0] {
            set p [pin $name $terminal]
            set gate [expr {$terminal eq "G" ? $name : ""}]
            if {[dict exists $ylocal $net]} {
                riser [lindex $p 0] [lindex $p 1] $dx [dict get $ylocal $net] $gate
                dict lappend reachx $net [expr {[lindex $p 0] + $dx}]
            } else {
                riser [lindex $p 0] [lindex $p 1] $dx [dict get $track [dict get $nets $net]] $gate
            }
        }
        set x [expr {[right $name] + 1.2}]
    }
    foreach net {x xb} {
        set xs [dict get $reachx $net]
        hwire metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [dict get $ylocal $net] 0.42
    }
    lappend ends $x
    return $x
}

# slices: a below, b above, the same drawing shifted
foreach {slice ty0} {a 11.95 b 90.55} {
    set track [dict create]
    foreach {net dy} $track_offsets { dict set track $net [expr {$ty0 + $dy}] }
    set tm2 [dict create]
    foreach {net dy} $tm2_offsets { dict set tm2 $net [expr {$ty0 + $dy}] }
    set ends {}

    # flying caps: two 2x2 arrays of 2 pF units
    # The generator stops cap_cmim at 30 um a side; the kit allows 5625 um^2 a MIM (MIM.g), so
    # its limit is raised for these units.
    foreach {cap x} {c1 0 c2 77.4} {
        placeat ${slice}$cap cap_cmim {w 36.5 l 36.5 wmax 40 lmax 40 nx 2 ny 2 tconnect 1 bconnect 1} $x [expr {$ty0 - 6.2}]
        joincolumns ${slice}$cap 36.5
    }

    # switches and the 2vdd generator
    set g1 157.0
    set r [bootsw ${slice}1 $g1 $ty0 4 0.45 vdd n1 p2b p2b ck2h 0.4 20]
    set ya [lindex $r 0]
    set capy [lindex $r 1]
    set g2 [expr {[lindex $ends end] + 2.2}]
    bootsw ${slice}2 $g2 $ty0 6 0.6 n1 n2 h2 s2 ck1h -1.0 25.8 3 0.8
    set g3 [expr {[lindex $ends end] + 2.2}]
    bootsw ${slice}3 $g3 $ty0 6 0.6 n2 vout ck2h p2b ck2h -1.0 25.8
    set g4 [expr {[lindex $ends end] + 2.2}]
    bootsw ${slice}4 $g4 $ty0 6 0.6 n1 vout h4 s4 ck1h -1.0 25.8 4 0.75
    set gb [expr {[lindex $ends end] + 2.2}]
    set x [boost ${slice}x $gb $ty0 p1b p2b ck1h ck2h vhh [expr {$ty0 + 12.5}]]

    # level shifters for the S6 gates of M2 and M4
    set x [shifter ${slice}l2 $x $ty0 s2 s2b h2 vhh]
    set x [shifter ${slice}l4 $x $ty0 s4 s4b h4 vhh]

    # ckmax hold cap above the shifters, top on vhh and bottom on vss
    set xg [expr {$x + 0.3}]
    placeat ${slice}xcm cap_cmim {w 12 l 12} [expr {$xg - 3.0}] [expr {$ty0 + 12.5}]
    set yt [expr {$ty0 + 10.9}]
    stack $xg $yt 4 6
    vwire metal6 $yt [expr {$ty0 + 14.5}] $xg 1.64
    vwire metal4 $yt [dict get $track vhh] $xg 0.3
    stack $xg [dict get $track vhh] 3 4
    note [dict get $track vhh] $xg
    set xv [expr {$xg + 1.2}]
    stack $xv [dict get $track vss] 3 5
    vwire metal5 [dict get $track vss] [expr {$ty0 + 13.5}] $xv 0.6
    note [dict get $track vss] $xv
    lappend ends [expr {max($xv + 1.0, [right ${slice}xcm])}]
    if {![info exists xright]} { set xright [expr {ceil([tcl::mathfunc::max {*}$ends]) + 2.0}] }

    # tracks below the switches; supplies and inputs run on to the right edge
    foreach {net dy} $track_offsets {
        set y [dict get $track $net]
        lassign $reach([format %.3f $y]) lo hi
        set hi [expr {$net in {vss ven vdd p1b p2b s2 s2b s4 s4b} ? $xright + 7.0 : $hi + 0.5}]
        hwire metal3 [expr {$lo - 0.5}] $hi $y [expr {$net in {vss vdd} ? 0.5 : 0.42}]
    }

    # TopMetal2: flying-cap tops, output and supply
    set x1 [expr {[pinx ${slice}1m D0] + 4 * 0.83}]
    set x3 [expr {[pinx ${slice}3m D0] + 6 * 0.98}]
    set x4 [expr {[pinx ${slice}4m D0] + 6 * 0.98}]
    set xo [expr {[pinx ${slice}3m D0] + 1.5}]
    hwire metal7 12.0 [expr {$x4 + 1.05}] [dict get $tm2 n1] 2.0
    stack 13.5 [dict get $tm2 n1] 6 7
    hwire metal7 89.4 [expr {$x3 + 1.05}] [dict get $tm2 n2] 2.0
    stack 90.9 [dict get $tm2 n2] 6 7
    hwire metal7 [expr {$xo - 1.05}] [expr {$xright + 11.5}] [dict get $tm2 vout] 2.0
    hwire metal7 [expr {$x1 - 1.05}] [expr {$xright + 7.05}] [dict get $tm2 vdd] 2.0

    # supplies joined at the right edge
    stack [expr {$xright + 6.0}] [dict get $tm2 vdd] 4 7
    foreach {net dx} {vss 0 ven 3.0 vdd 6.0} {
        stack [expr {$xright + $dx}] [dict get $track $net] 3 4
    }

    # ports of the slice
    foreach net {p1b p2b s2 s2b s4 s4b} {
        square metal3 [expr {$xright + 6.5}] [dict get $track $net] 0.3
        box values [expr {$xright + 6.5}]um [dict get $track $net]um [expr {$xright + 6.5}]um [dict get $track $net]um
        label ${slice}_$net c metal3
    }
    foreach {net y} [list n1 [dict get $tm2 n1] n2 [dict get $tm2 n2]] {
        box values 100um ${y}um 100um ${y}um
        label ${slice}_$net c metal7
    }
    foreach {cap net} {c1 b1 c2 b2} {
        set x [expr {[left ${slice}$cap] + 0.5}]
        set y [expr {[bottom ${slice}$cap] + 0.8}]
        square metal5 $x $y 0.4
        box values ${x}um ${y}um ${x}um ${y}um
        label ${slice}_$net c metal5
    }

    # probe labels: bootstrap nodes, 2vdd clock and rail, S6 gates
    foreach k {1 2 3 4} {
        set g [pin ${slice}${k}m G]
        set x [expr {[lindex $g 0] + 0.5}]
        box values ${x}um ${ya}um ${x}um ${ya}um
        label x${slice}_xm${k}_a c metal3
    }
    foreach net {ck1h h2 h4 vhh} {
        set y [dict get $track $net]
        set x [expr {[lindex $reach([format %.3f $y]) 0] - 0.2}]
        box values ${x}um ${y}um ${x}um ${y}um
        label x${slice}_$net c metal3
    }
    set ylo($slice) $track
    set tm2lo($slice) $tm2
}

# vertical joins between the slices
foreach {net dx} {vss 0 ven 3.0 vdd 6.0} {
    set ytop [dict get $ylo(b) $net]
    if {$net eq "vdd"} { set ytop [dict get $tm2lo(b) vdd] }
    vwire metal4 [dict get $ylo(a) $net] $ytop [expr {$xright + $dx}] 2.0
    set y [expr {([dict get $ylo(a) $net] + [dict get $ylo(b) $net]) / 2.0}]
    box values [expr {$xright + $dx}]um ${y}um [expr {$xright + $dx}]um ${y}um
    label $net c metal4
}
vwire metal7 [dict get $tm2lo(a) vout] [dict get $tm2lo(b) vout] [expr {$xright + 10.5}] 2.0
set y [expr {([dict get $tm2lo(a) vout] + [dict get $tm2lo(b) vout]) / 2.0}]
box values [expr {$xright + 10.5}]um ${y}um [expr {$xright + 10.5}]um ${y}um
label vout c metal7

# write
select top cell
puts "pumpcore bbox [box values]"
drc on
drc style drc(full)
drc check
drc catchup
puts "magic drc count [drc list count total]"
if {[info exists env(LAYOUT_DRC)]} {
    set f [open drc.txt w]
    foreach {why boxes} [drc listall why] {
        foreach b $boxes { puts $f "$why | $b" }
    }
    close $f
}
gds write pumpcore.gds
puts "wrote [pwd]/pumpcore.gds"
quit -noprompt
