# ccii conveyor layout

# device sizes
# name  kind  w  l  nets (MOS: drain gate source body, resistor: ends, cap: top bottom)
set devices {
    XDMR1 nfet      1    20   {Y VSS Y Y}
    XMR   nfet      20   20   {IBC IBC VSS Y}
    XM1   nfet      20   20   {D1 IBC VSS Y}
    XDM11 nfet      1    20   {Y VSS Y Y}
    XDM21 nfet      1    20   {XF VSS XF XF}
    XM2   nfet      20   20   {D2 IBC VSS XF}
    XDM22 nfet      1    20   {XF VSS XF XF}
    XM3   pfet_lvt  40   2    {D1 G34 S3 D2}
    XM4   pfet_lvt  40   2    {D2 G34 S4 D1}
    XM9   nfet_lvt  8    2    {Q9 G9 T9 VSS}
    XM10  nfet_lvt  8    2    {Q10 G10 T10 VSS}
    XM11  pfet_lvt  20   2    {NAB D2 R11 G34}
    XM15  pfet_lvt  2    1    {VC VC P15 VDD}
    XM21  pfet_lvt  8    4    {ZP X3 VDD VDD}
    XM14  pfet_lvt  8    4    {A X3 VDD VDD}
    XM24  pfet_lvt  8    4    {B X3 VDD VDD}
    XM16  pfet_lvt  16   1    {X VC A VDD}
    XM25  pfet_lvt  16   1    {T VC B VDD}
    XS2   pfet      0.42 0.5  {G34 PDB VDD VDD}
    XS3   pfet      0.42 0.5  {X3 PDB VDD VDD}
    XM7   pfet_lvt  1    14   {Q7 NL VDD VDD}
    XM8   pfet_lvt  1    14   {Q8 NL VDD VDD}
    XM12  nfet      8    8    {NAB NAB VSS VSS}
    XM19  nfet_lvt  1.6  16   {VC U VSS VSS}
    XM19S nfet      3.6  8    {VC NAB VSS VSS}
    XM18  nfet      2    8    {X NAB VSS VSS}
    XM23  nfet      2    8    {ZP NAB VSS VSS}
    XM26  nfet      2    8    {T NAB VSS VSS}
    XM27  nfet_lvt  8    1    {U T P1 VSS}
    XM28  nfet_lvt  8    8    {P1 U VSS VSS}
    XM29  nfet_lvt  8    8    {P2 U VSS VSS}
    XM30  nfet_lvt  8    1    {ZN T P2 VSS}
    XS1   nfet      0.42 0.5  {IBC PD VSS VSS}
    XS4   nfet      0.42 0.5  {VC PD VSS VSS}
    XS5   pfet      0.42 0.5  {NL PDB VDD VDD}
    XS6   nfet      0.42 0.5  {NAB PD VSS VSS}
    XS7   nfet      0.42 0.5  {U PD VSS VSS}
    XRS3  res       0.35 1000 {VDD S3}
    XRS4  res       0.35 1000 {VDD S4}
    XR1   res       0.35 1000 {D1 G34}
    XR2   res       0.35 1000 {D2 G34}
    XRS11 res       0.35 2000 {VDD R11}
    XRC   res       0.35 3300 {VRC P15}
    XRB   res       0.35 100  {T U}
    XRDL  res       0.35 500  {VSS VSS}
    XRDR  res       0.35 500  {VSS VSS}
    XCC   cap       18   18   {XC X3}
    XRZ   res       0.35 700  {XC X}
    XMT1  nfet      1    2    {T9 VBN VSS VSS}
    XMT2  nfet      1    2    {T10 VBN VSS VSS}
    XRT   res       0.35 2000 {T9 T10}
    XMRS  nfet      8    20   {IBS IBC VSS Y}
    XSRC  pfet      1    0.5  {VRC PD VDD VDD}
    XIBSC pfet      0.42 0.5  {IBS PDB VDD VDD}
    XDETP pfet      0.42 1    {DET IBS VDD VDD}
    XDETN nfet      0.42 1    {DET IBS VSS VSS}
    XAIDP1 pfet     1    0.15 {AID1 DET VDD VDD}
    XAIDP2 pfet     1    0.15 {AID AIDB AID1 VDD}
    XAIDN1 nfet     0.42 0.15 {AID DET VSS VSS}
    XAIDN2 nfet     0.42 0.15 {AID AIDB VSS VSS}
    XAIDBP1 pfet    1    0.18 {AIDB1 PD VDD VDD}
    XAIDBP2 pfet    1    0.18 {AIDB AID AIDB1 VDD}
    XAIDBN1 nfet    0.42 0.15 {AIDB PD VSS VSS}
    XAIDBN2 nfet    0.42 0.15 {AIDB AID VSS VSS}
    XAIDNP1 pfet    0.42 0.15 {AIDN AID VDD VDD}
    XAIDNP2 pfet    0.42 0.15 {AIDN PDB VDD VDD}
    XAIDNN1 nfet    0.42 0.15 {AIDN AID AIDN1 VSS}
    XAIDNN2 nfet    0.42 0.15 {AIDN1 PDB VSS VSS}
    XAIDPP pfet     0.42 0.18 {AIDP AIDN VDD VDD}
    XAIDPN nfet     0.42 0.15 {AIDP AIDN VSS VSS}
    XAIS  pfet      1    0.5  {AI AIDN VDD VDD}
    XANS  pfet      1    0.5  {AN AIDN VDD VDD}
    XAGS  nfet      1    0.5  {AG AIDP VSS VSS}
    XAXS  nfet      1    0.5  {AX AIDP VSS VSS}
    XRAI  res       0.35 500  {AI IBC}
    XRAN  res       0.35 2000 {AN NAB}
    XRAG  res       0.35  4000 {G34 AG}
    XRAX  res       0.35  8000 {X3 AX}
    XCKBP pfet      0.84 0.18 {CB CHOP VDD VDD}
    XCKBN nfet      0.42 0.18 {CB CHOP VSS VSS}
    XCKAP pfet      0.84 0.18 {CA CB VDD VDD}
    XCKAN nfet      0.42 0.18 {CA CB VSS VSS}
    XSG9A nfet_lvt 0.42 0.15 {G9 CA D1 VSS}
    XSG9AP pfet_lvt 1 0.35 {G9 CB D1 VDD}
    XSG10A nfet_lvt 0.42 0.15 {G10 CA D2 VSS}
    XSG10AP pfet_lvt 1 0.35 {G10 CB D2 VDD}
    XSG9B nfet_lvt 0.42 0.15 {G9 CB D2 VSS}
    XSG9BP pfet_lvt 1 0.35 {G9 CA D2 VDD}
    XSG10B nfet_lvt 0.42 0.15 {G10 CB D1 VSS}
    XSG10BP pfet_lvt 1 0.35 {G10 CA D1 VDD}
    XSQ9A nfet_lvt 0.42 0.15 {Q9 CA NL VSS}
    XSQ9AP pfet_lvt 1   0.35 {Q9 CB NL VDD}
    XSQ9B nfet_lvt 0.42 0.15 {Q9 CB X3 VSS}
    XSQ9BP pfet_lvt 1   0.35 {Q9 CA X3 VDD}
    XSQ10A nfet_lvt 0.42 0.15 {Q10 CA X3 VSS}
    XSQ10AP pfet_lvt 1   0.35 {Q10 CB X3 VDD}
    XSQ10B nfet_lvt 0.42 0.15 {Q10 CB NL VSS}
    XSQ10BP pfet_lvt 1   0.35 {Q10 CA NL VDD}
    XSQ7A nfet_lvt 0.42 0.15 {Q7 CA NL VSS}
    XSQ7AP pfet_lvt 1   0.35 {Q7 CB NL VDD}
    XSQ7B nfet_lvt 0.42 0.15 {Q7 CB X3 VSS}
    XSQ7BP pfet_lvt 1   0.35 {Q7 CA X3 VDD}
    XSQ8A nfet_lvt 0.42 0.15 {Q8 CA X3 VSS}
    XSQ8AP pfet_lvt 1   0.35 {Q8 CB X3 VDD}
    XSQ8B nfet_lvt 0.42 0.15 {Q8 CB NL VSS}
    XSQ8BP pfet_lvt 1   0.35 {Q8 CA NL VDD}
}

# rows from bottom to top, a "|" closes a deep n-well group and a "/" starts a new p-well island in it
# A device named more than once is split into that many parallel units (a cap into a square array),
# or a resistor into that many pieces in series.
# MRS and the IBS sense inverter sit together at the right end of the pair row, and each aid
# switch sits beside its resistor. Wiring on IBS delays the end of the start-up aid (about
# 0.4 us for 90 fF), and X then overshoots at ff with slow passives.
set rows {
    {XM12 XM19S XM18 XM23 XM26 XM27 XM30 XM28 XM29 XM19 XS1 XS4 XS6 XS7 XCKBN XCKBP XCKAN XCKAP}
    {dnw XDMR1 XMR XM1 / XDM21 XM2 XM2 XDM22 / XM1 XMR XMRS XDM11 | XIBSC XDETP XDETN}
    {XM3 XM4 XM3 XM4 XSG9A XSG9AP XSG10A XSG10AP XSG9B XSG9BP XSG10B XSG10BP XMT1 XM9 XM10 XM10 XM9 XMT2 XSQ9A XSQ9AP XSQ9B XSQ9BP XSQ10A XSQ10AP XSQ10B XSQ10BP XSQ7A XSQ7AP XSQ7B XSQ7BP XSQ8A XSQ8AP XSQ8B XSQ8BP XM7 XM8 XS5 XM11 XCC}
    {XSRC XM15 XM14 XM21 XM24 XM24 XM21 XM14 XM16 XM25 XM25 XM16 XS2 XS3 XAIDP1 XAIDP2 XAIDN1 XAIDN2 XAIDBP1 XAIDBP2 XAIDBN1 XAIDBN2 XAIDNP1 XAIDNP2 XAIDNN1 XAIDNN2 XAIDPP XAIDPN}
    {XRDL XRS3 XRS4 XRS3 XRS4 XR1 XR2 XR1 XR2 XRDR XRS11 XRC XRB XRZ XRT XAIS XRAI XANS XRAN XAGS XRAG XAXS XRAX}
}

set ports {VDD VSS IBC IBS Y X XF ZP ZN PD PDB CHOP VBN}

# resistor segments are about this long
set segmentLength 100

# pitches in um
set trackPitch 0.8
set trunkPitch 1.2
set deviceGap 3.0
set rowMargin 3.0
set wellMargin 3.5
set stripWidth 1.43

# islands keep the group's spacing between devices and n-well
set islandGap [expr {$wellMargin - 1.03}]

units internal
snap internal
drc off
load ccii -quiet


# convert um to internal units
proc iu {value} { return [expr {int(round($value / 0.005))}] }

proc paintBox {layer x1 y1 x2 y2} {
    box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
    paint $layer
}

# paint a box centred on a point
proc paintAt {layer x y width height} {
    paintBox $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

proc via1At {x y} {
    paintAt metal1 $x $y 0.26 0.44
    paintAt metal2 $x $y 0.26 0.44
    paintAt via1 $x $y 0.26 0.26
}

proc via2At {x y} {
    paintAt metal2 $x $y 0.30 0.46
    paintAt metal3 $x $y 0.42 0.34
    paintAt via2 $x $y 0.28 0.28
}

proc via3At {x y} {
    paintAt metal3 $x $y 0.5 0.5
    paintAt metal4 $x $y 0.5 0.5
    paintAt via3 $x $y 0.32 0.32
}

# record a terminal that drops on metal2 to its net's track
set terminals {}
proc terminal {row net x y} {
    global terminals
    lappend terminals [list $row $net $x $y]
}

# generate one device with its lower-left corner at x y, and return its box in um
proc generate {name kind w l x y} {
    global segmentLength
    box values [iu $x] [iu $y] [iu $x] [iu $y]
    switch $kind {
        nfet     { magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf 1 botc 0 viagt 100 }
        nfet_lvt { magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name w $w l $l nf 1 botc 0 viagt 100 }
        pfet     { magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf 1 botc 0 viagt 100 }
        pfet_lvt { magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt $name w $w l $l nf 1 botc 0 viagt 100 }
        res {
            set segments [expr {2 * int(ceil($l / $segmentLength / 2.0))}]
            # Magic extracts n segments of length s as n s + 0.13 (n - 1) - 4.16 um, so solve for s
            set length [expr {round(($l + 4.16 - 0.13 * ($segments - 1)) / $segments * 100.0) / 100.0}]
            magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name w $w l $length nx $segments snake 1
        }
        cap { magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l }
    }

    # arrays come out centred, so move every device to its corner
    move to [iu $x] [iu $y]
    set result {}
    foreach value [box values] { lappend result [expr {$value * 0.005}] }
    return $result
}

# count the units of split devices
set units {}
foreach row $rows {
    foreach item $row { dict incr units $item }
}

# device table as dicts
set kindOf {}
set sizeOf {}
set netsOf {}
foreach {name kind w l nets} $devices {
    dict set kindOf $name $kind
    dict set sizeOf $name [list $w $l]
    dict set netsOf $name $nets
}

# Chopper clocks take the tracks between VDD and VSS. In alphabetical order CB ran beside D1 and
# the extraction gave 12 fF between them.
set clockNets {CA CB CHOP}
proc channelOrder {nets} {
    global clockNets
    set clocks {}
    set others {}
    foreach net $nets {
        if {$net in $clockNets} { lappend clocks $net } else { lappend others $net }
    }
    set at [lsearch $others VSS]
    if {$at < 0 || [llength $clocks] == 0} { return [concat $others $clocks] }
    return [concat [lrange $others 0 [expr {$at - 1}]] $clocks [lrange $others $at end]]
}

# nets that each row's channel carries
set rowNets {}
foreach row $rows {
    set nets {}
    foreach item $row {
        if {$item eq "dnw"} {
            lappend nets VDD
        } elseif {$item ni {| /}} {
            foreach net [dict get $netsOf $item] { lappend nets $net }
            if {[dict get $kindOf $item] eq "res"} {
                for {set piece 1} {$piece < [dict get $units $item]} {incr piece} { lappend nets ${item}_$piece }
            }
        }
    }
    lappend rowNets [channelOrder [lsort -unique $nets]]
}

# place rows bottom up, each above its own channel
set y 0.0
set trackY {}
set rowIndex 0
set wellBoxes {}
set strips {}
foreach row $rows {
    set nets [lindex $rowNets $rowIndex]
    set track 0
    foreach net $nets {
        dict set trackY $rowIndex $net [expr {$y + 1.0 + $track * $trackPitch}]
        incr track
    }
    set y [expr {$y + 2.0 + $track * $trackPitch + $rowMargin}]
    set isWellRow [expr {[lsearch $row dnw] >= 0}]
    if {$isWellRow} { set y [expr {$y + $wellMargin + 1.5}] }
    set bottom $y
    set top $y
    set x 0.0
    foreach item $row {
        # open a deep n-well group
        if {$item eq "dnw"} {
            set x [expr {$x + $wellMargin + 1.5}]
            set groupLeft [expr {$x - $wellMargin}]
            continue
        }

        # end a p-well island at an n-well strip
        if {$item eq "/"} {
            set stripLeft [expr {$x - $deviceGap + $islandGap}]
            lappend strips [list $stripLeft [expr {$stripLeft + $stripWidth}] $rowIndex]
            set x [expr {$stripLeft + $stripWidth + $islandGap}]
            continue
        }

        # close a deep n-well group with its ring and VDD tap
        if {$item eq "|"} {
            set groupRight [expr {$x - $deviceGap + $wellMargin}]
            lappend wellBoxes [list $groupLeft $bottom $groupRight $rowIndex]
            set x [expr {$x - $deviceGap + $wellMargin + 10.0}]
            continue
        }

        set kind [dict get $kindOf $item]
        lassign [dict get $sizeOf $item] w l
        set count [dict get $units $item]
        if {$count > 1} {
            if {$kind eq "cap"} {
                set side [expr {sqrt($count)}]
                set w [expr {$w / $side}]
                set l [expr {$l / $side}]
            } elseif {$kind eq "res"} {
                set l [expr {$l / $count}]
            } else {
                set w [expr {$w / $count}]
            }
        }
        lassign [dict get $netsOf $item] n1 n2 n3 n4
        set instance $item
        if {$count > 1} {
            set piece [incr unitCount($item)]
            set instance ${item}_$piece

            # series pieces meet on nets of their own
            if {$kind eq "res"} {
                if {$piece > 1} { set n1 ${item}_[expr {$piece - 1}] }
                if {$piece < $count} { set n2 ${item}_$piece }
            }
        }
        lassign [generate $instance $kind $w $l $x $bottom] x1 y1 x2 y2
        puts [format "placed %-7s %8.2f %8.2f %8.2f %8.2f" $item $x1 $y1 $x2 $y2]
        set cx [expr {($x1 + $x2) / 2.0}]
        set cy [expr {($y1 + $y2) / 2.0}]
        set halfW [expr {($x2 - $x1) / 2.0}]
        set halfH [expr {($y2 - $y1) / 2.0}]
        if {$y2 > $top} { set top $y2 }
        set x [expr {$x2 + $deviceGap}]

        switch -glob $kind {
            *fet* {
                # drain and source: stripes run down past the ring
                set sd [expr {$l / 2.0 + 0.145}]
                set viaY [expr {$cy - $halfH - 0.6}]
                foreach side {1 -1} net [list $n1 $n3] {
                    set sx [expr {$cx + $side * $sd}]
                    paintBox metal1 [expr {$sx - 0.115}] $viaY [expr {$sx + 0.115}] [expr {$cy - $w / 2.0 + 0.05}]
                    via1At $sx $viaY
                    terminal $rowIndex $net $sx $viaY
                }

                # gate: top contact bar
                set gy [expr {$cy + $halfH - 0.775}]
                paintAt metal2 $cx $gy 0.26 0.32
                paintAt via1 $cx $gy 0.26 0.26

                # A channel under 0.43 um leaves no room for the gate drop between the drain and
                # source drops, so the gate is taken out to the right on metal2. Its metal1 pad is
                # then laid flat, because the upright one comes within 0.14 um of the drain and source.
                set gx $cx
                if {$l >= 0.43} {
                    paintAt metal1 $cx $gy 0.26 0.32
                } else {
                    paintAt metal1 $cx $gy 0.32 0.26
                    set gx [expr {$cx + $halfW + 0.5}]
                    paintBox metal2 [expr {$cx - 0.13}] [expr {$gy - 0.16}] [expr {$gx + 0.07}] [expr {$gy + 0.16}]
                }
                terminal $rowIndex $n2 $gx $gy

                # body: top ring, brought out to the left
                set by [expr {$cy + $halfH - 0.265}]
                set bx [expr {$cx - $halfW - 0.7}]
                paintBox metal1 [expr {$bx - 0.13}] [expr {$by - 0.115}] [expr {$cx - $halfW + 0.6}] [expr {$by + 0.115}]
                via1At $bx $by
                terminal $rowIndex $n4 $bx $by
            }
            res {
                set segments [expr {2 * int(ceil($l / $segmentLength / 2.0))}]
                set offset [expr {($segments - 1) * 0.415}]
                set ry [expr {$y1 + 1.91}]
                foreach side {-1 1} net [list $n1 $n2] {
                    set rx [expr {$cx + $side * $offset}]
                    paintAt metal1 $rx $ry 0.35 1.9
                    paintAt mcon $rx $ry 0.17 1.5
                    via1At $rx $ry
                    terminal $rowIndex $net $rx $ry
                }
            }
            cap {
                # top plate: metal4 stub down out of the cap
                set landY [expr {$y1 - 1.8}]
                set tx [expr {$x1 + 3.0}]
                paintBox metal4 [expr {$tx - 0.24}] [expr {$landY - 0.24}] [expr {$tx + 0.24}] [expr {$y1 + 1.5}]
                via3At $tx $landY
                via2At $tx $landY
                terminal $rowIndex $n1 $tx $landY

                # bottom plate: metal3 stub
                set bx [expr {$x1 + 1.0}]
                paintBox metal3 [expr {$bx - 0.21}] [expr {$landY - 0.21}] [expr {$bx + 0.21}] [expr {$y1 + 0.3}]
                via2At $bx $landY
                terminal $rowIndex $n2 $bx $landY
            }
        }
    }
    set rowTop($rowIndex) $top
    set rowRight($rowIndex) $x
    set y [expr {$top + $rowMargin}]
    if {$isWellRow} { set y [expr {$y + $wellMargin + 1.5}] }
    incr rowIndex
}
set rowCount $rowIndex

# deep n-wells, each with its nwell ring tied to VDD on the bottom side and its island strips
foreach well $wellBoxes {
    lassign $well left bottom right index
    set top [expr {$rowTop($index) + $wellMargin}]
    set bottom [expr {$bottom - $wellMargin}]
    box values [iu $left] [iu $bottom] [iu $right] [iu $top]
    sky130::deep_nwell_draw
    foreach strip $strips {
        lassign $strip stripLeft stripRight stripRow
        if {$stripRow == $index && $stripLeft > $left && $stripRight < $right} {
            paintBox nwell $stripLeft $bottom $stripRight $top
        }
    }
    set tapY [expr {$bottom - 0.03}]
    paintBox mcon [expr {$left + 0.5}] [expr {$tapY - 0.085}] [expr {$left + 4.0}] [expr {$tapY + 0.085}]
    paintBox metal1 [expr {$left + 0.4}] [expr {$tapY - 0.145}] [expr {$left + 4.1}] [expr {$tapY + 0.145}]
    via1At [expr {$left + 2.0}] $tapY
    terminal $index VDD [expr {$left + 2.0}] $tapY
}

# drops on metal2 to the tracks below each row
set spans {}
foreach item $terminals {
    lassign $item index net x ty
    set track [dict get $trackY $index $net]
    paintBox metal2 [expr {$x - 0.07}] $track [expr {$x + 0.07}] $ty
    via2At $x $track
    dict lappend spans "$index $net" $x
}

# nets in more than one channel get a metal4 trunk at the left
set channels {}
dict for {key xs} $spans {
    lassign $key index net
    dict lappend channels $net $index
}
set trunkX {}
set trunk 0
dict for {net indices} $channels {
    if {[llength $indices] > 1} {
        dict set trunkX $net [expr {-4.0 - $trunk * $trunkPitch}]
        incr trunk
    }
}

# tracks on metal3, trunks on metal4
dict for {key xs} $spans {
    lassign $key index net
    set track [dict get $trackY $index $net]
    set xs [lsort -real $xs]
    set left [lindex $xs 0]
    set right [lindex $xs end]
    if {[dict exists $trunkX $net]} {
        set left [dict get $trunkX $net]
        via3At $left $track
    }
    if {$right - $left < 1.0} { set right [expr {$left + 1.0}] }
    paintBox metal3 [expr {$left - 0.17}] [expr {$track - 0.17}] [expr {$right + 0.17}] [expr {$track + 0.17}]
}
dict for {net x} $trunkX {
    set ys {}
    foreach index [dict get $channels $net] { lappend ys [dict get $trackY $index $net] }
    set ys [lsort -real $ys]
    paintBox metal4 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.24}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.24}]
}

# port labels on the first track of each port net
foreach port $ports {
    set index [lindex [dict get $channels $port] 0]
    set track [dict get $trackY $index $port]
    set xs [lsort -real [dict get $spans "$index $port"]]
    set lx [lindex $xs end]
    box values [iu [expr {$lx - 0.1}]] [iu [expr {$track - 0.1}]] [iu [expr {$lx + 0.1}]] [iu [expr {$track + 0.1}]]
    label $port c metal3
    port make
}

# write the GDS
select top cell
set out [expr {[info exists ::env(LAYOUT_OUT)] ? $::env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
puts "writing $out/ccii.gds"
gds write $out/ccii.gds
drc on
drc check
drc catchup
puts "magic drc errors: [drc list count total]"
foreach {why boxes} [drc listall why] {
    puts "  [llength $boxes] $why at [lrange [lindex $boxes 0] 0 3]"
}
quit -noprompt
