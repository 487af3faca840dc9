# ------------------------------------------------------------------------------------------------
# ring_core.tcl: ring core layout, six matched stage sides
# ------------------------------------------------------------------------------------------------

# device sizes, as in cells/ring_core.sch: type, total W (um), L (um), fingers
set MPL  {pfet_01v8_lvt  24    0.35 3}   ;# latch, lvt part
set MPS  {pfet_01v8      28    0.15 2}   ;# latch, standard part
set MB   {nfet_01v8_lvt  14    0.15 4}   ;# base leg
set MCI  {nfet_01v8_lvt  18    0.15 4}   ;# control leg, input device
set MCC  {nfet_01v8_lvt  27    0.15 9}   ;# control leg, vcg device
set MI   {nfet_01v8_lvt  4     0.15 1}   ;# band leg unit, fixed part
set MS   {nfet_01v8      8.5   0.15 1}   ;# its switch
set MIC  {nfet_01v8_lvt  2.7   0.15 1}   ;# band leg unit, controlled part
set MSC  {nfet_01v8_lvt  6.75  0.15 1}   ;# its vb device
set MBC  {nfet_01v8      0.8   0.15 1}   ;# band MIM switch
set CB   {6.2 6.2}                       ;# band MIM, W L
set MFI  {nfet_01v8_lvt  0.42  0.5  1}   ;# fine leg, current part
set MFW  {nfet_01v8      0.42  0.15 1}   ;# its switch
set MFS  {nfet_01v8      1.5   0.15 1}   ;# fine MIM switch
set CF   {2 3}                           ;# fine MIM, W L
set MGN  {nfet_01v8      1     0.15 1}   ;# vb pass gate
set MGP  {pfet_01v8      2     0.15 1}
set MGD  {nfet_01v8      0.42  0.15 1}   ;# vb pull-down
set MINP {pfet_01v8      0.84  0.15 1}   ;# code inverters
set MINN {nfet_01v8      0.42  0.15 1}
set MVI  {nfet_03v3_nvt  1.26  0.9  1}   ;# vcg: V-to-I
set RV   {res_high_po_0p35 0.51}         ;# its degeneration, L
set MPD  {pfet_01v8_lvt  32    1    4}   ;# mirror
set MPM  {pfet_01v8_lvt  44    1    4}
set MND  {nfet_01v8_lvt  36    0.15 2}   ;# diode
set RND  {res_high_po_0p35 1.4}          ;# under it, L
set CVG  {10 10}                         ;# vcg hold MIM

set out build/layout
file mkdir $out

# ---- drawing primitives (um)
proc um {v} { return [format %.3fum $v] }
proc R {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
    paint $layer
}
proc V1 {x y {m1wide 0}} {
    R via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
    R metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    if {$m1wide} {
        R metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    } else {
        R metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    }
}
proc V2 {x y} {
    R metal2 [expr {$x-0.14}] [expr {$y-0.185}] [expr {$x+0.14}] [expr {$y+0.185}]
    R via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc V3 {x y} {
    R metal3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    R via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
    R metal4 [expr {$x-0.21}] [expr {$y-0.21}] [expr {$x+0.21}] [expr {$y+0.21}]
}
proc M2 {x y1 y2} { R metal2 [expr {$x-0.13}] $y1 [expr {$x+0.13}] $y2 }
proc track {y x1 x2} { R metal3 $x1 [expr {$y-0.2}] $x2 [expr {$y+0.2}] }

# ---- one transistor from the kit's generator, wired to its targets
# xs0: x of the first source/drain strip; yb: bottom of the diffusion; gate: y of the gate's
# target track (or ""); strips: one target y per strip ("" for none). A target is a track
# (via2 there) unless it is listed in ::rails; a target in ::m1rails gets a via1 down to metal1.
set ::rails {}
set ::m1rails {}
proc mos {name spec xs0 yb gate strips} {
    lassign $spec type wt l nf
    set w [expr {double($wt) / $nf}]
    set pfet [string match pfet* $type]
    set alt [expr {$l < 0.2 && $nf > 1}]
    if {$alt} { set p 0.48 } else { set p [expr {$l + 0.29}] }
    # The generator centres its cell on the poly: with top pads only, the diffusion sits 0.155 um
    # (nfet) or 0.18 um (pfet) below the cell's origin.
    if {$alt} { set shift 0 } elseif {$pfet} { set shift 0.18 } else { set shift 0.155 }
    set x0 [expr {$xs0 + $nf * $p / 2.0}]
    set y0 [expr {$yb + $w / 2.0 + $shift}]
    set g [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 0 botc 0]
    box 0 0 0 0
    getcell $g child 0 0 parent [um $x0] [um $y0]
    identify $name

    # gate: top pads (all, or odd fingers), bottom pads (even fingers) joined on the left
    set po [expr {$pfet ? 0.205 : 0.16}]
    set hw [expr {max(0.145, $l / 2.0 - 0.02)}]
    set yt1 [expr {$yb + $w + $po}]
    set yt2 [expr {$yt1 + 0.23}]
    set xg [expr {$xs0 - 0.43}]
    set xr [expr {$xs0 + $nf * $p - $p / 2.0 + $hw}]
    if {$alt} {
        set yb2 [expr {$yb - $po}]
        set yb1 [expr {$yb2 - 0.23}]
        R metal1 [expr {$xg - 0.125}] $yt1 [expr {$xr}] $yt2
        R metal1 [expr {$xg - 0.125}] $yb1 [expr {$xr}] $yb2
        R metal1 [expr {$xg - 0.125}] $yb1 [expr {$xg + 0.125}] $yt2
    } else {
        R metal1 [expr {$xg - 0.13}] $yt1 $xr $yt2
    }
    set yg [expr {($yt1 + $yt2) / 2.0}]
    if {$gate ne ""} {
        V1 $xg $yg 1
        M2 $xg $yg $gate
        V2 $xg $gate
    }

    # source/drain strips
    for {set i 0} {$i <= $nf} {incr i} {
        set t [lindex $strips $i]
        if {$t eq ""} continue
        set x [expr {$xs0 + $i * $p}]
        set yv [viay $yb $w [expr {$t > $yb + $w / 2.0}]]
        V1 $x $yv
        M2 $x $yv $t
        if {[lsearch -exact $::rails $t] < 0} { V2 $x $t }
        if {[lsearch -exact $::m1rails $t] >= 0} { V1 $x $t }
    }
    return [list $xs0 [expr {$xs0 + $nf * $p}] $yg]
}

# via height on a strip: near the end that the stub leaves from
proc viay {yb w up} {
    if {$w < 1.0} { return [expr {$yb + $w / 2.0}] }
    return [expr {$up ? $yb + $w - 0.26 : $yb + 0.26}]
}

# m2 strap joining strips of one device at the via height
proc join2 {x1 x2 y} { R metal2 [expr {$x1-0.13}] [expr {$y-0.13}] [expr {$x2+0.13}] [expr {$y+0.13}] }

# kit MIM: origin x0 y0 (top plate m4 over the cap, bottom plate m3)
proc mim {name wl x0 y0} {
    lassign $wl w l
    set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
    box 0 0 0 0
    getcell $g child 0 0 parent [um $x0] [um $y0]
    identify $name
}

# substrate tap strip (vss) with metal1 over it
proc ptap {x1 y1 x2 y2} {
    R psubdiff $x1 $y1 $x2 $y2
    R psubdiffcont [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    R locali $x1 $y1 $x2 $y2
    R mcon [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    R metal1 $x1 $y1 $x2 $y2
}
# n-tap ring in local interconnect, the given box its outside, w wide
proc nring {x1 y1 x2 y2 w} {
    foreach r [list [list $x1 $y1 $x2 [expr {$y1 + $w}]] [list $x1 [expr {$y2 - $w}] $x2 $y2] \
                   [list $x1 $y1 [expr {$x1 + $w}] $y2] [list [expr {$x2 - $w}] $y1 $x2 $y2]] {
        lassign $r a b c d
        R nsubdiff $a $b $c $d
        R nsubdiffcont [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
        R locali $a $b $c $d
    }
}
# well tap strip (vreg) with metal1 over it
proc ntap {x1 y1 x2 y2} {
    R nsubdiff $x1 $y1 $x2 $y2
    R nsubdiffcont [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    R locali $x1 $y1 $x2 $y2
    R mcon [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    R metal1 $x1 $y1 $x2 $y2
}

# ================================================================================================
# floor plan, from the sizes above
# ================================================================================================
# per-finger width, strip pitch, first-to-last strip
proc fw {spec} { return [expr {double([lindex $spec 1]) / [lindex $spec 3]}] }
proc pitch {spec} {
    lassign $spec type wt l nf
    return [expr {($l < 0.2 && $nf > 1) ? 0.48 : $l + 0.29}]
}
proc span {spec} { return [expr {[lindex $spec 3] * [pitch $spec]}] }
proc up1 {v} { return [expr {ceil($v * 10.0 - 1e-6) / 10.0}] }
# strip nets alternating from a to b, nf + 1 of them
proc alt {a b nf} {
    set l {}
    for {set i 0} {$i <= $nf} {incr i} { lappend l [expr {$i % 2 ? $b : $a}] }
    return $l
}
# drawn finger counts: odd counts get one finger more, so that every out strip is an inner one
proc drawn {spec} { lassign $spec t w l nf; return [list $t $w $l [expr {$nf + $nf % 2}]] }
foreach d {MPL MPS MB MCI} { set D($d) [drawn [set $d]] }
# a band leg of n units as one device of n fingers
proc legspec {spec n} { return [list [lindex $spec 0] [expr {[lindex $spec 1] * $n}] [lindex $spec 2] $n] }

# rows (um): band MIMs in two rows at the outer edge over bare field, vss rail, row 2 (switch
# devices), channel 1, row 1 (input devices and latch, in just above the input devices), channel 2
# (out and the latch gate, vreg at the top edge). Nothing but the outer row's switch stubs runs
# under the MIMs: a band's bottom plate floats behind its open switch at band 7, and what it sees
# to ground loads the ring.
set MIMPW [expr {[lindex $CB 0] + 1.86}]
set MIMPH [expr {[lindex $CB 1] / 2.0 + 0.2}]
set CFPH  [expr {[lindex $CF 1] / 2.0 + 0.2}]
set MIMGAP 1.3
set mimtop [expr {0.3 + max(4 * $MIMPH + $MIMGAP, 2 * $CFPH)}]
set Y(mimo) [expr {0.3 + $MIMPH}]
set Y(mimi) [expr {$Y(mimo) + 2 * $MIMPH + $MIMGAP}]
set Y(rail) [up1 [expr {$mimtop + 1.05}]]
set Y(r2)   [expr {$Y(rail) + 1.05}]
set r2top 0
foreach d [list $MS $MSC $MBC $MCC] { set r2top [expr {max($r2top, $Y(r2) + [fw $d] + 0.39)}] }
set c1 [up1 [expr {$r2top + 0.4}]]
set ch1 {bn2 bn1 bn0 vb2 vb1 vb0 band2 band1 band0 vcg sc vss out}
for {set i 0} {$i < [llength $ch1]} {incr i} { set T([lindex $ch1 $i]) [expr {$c1 + 0.7 * $i}] }
# out kept a track's width clear of vss
set T(out) [expr {$T(vss) + 1.4}]
set Y(r1) [expr {$T(out) + 1.0}]
set r1top 0
foreach d [list $D(MB) $D(MCI) $MI $MIC] { set r1top [expr {max($r1top, $Y(r1) + [fw $d] + 0.39)}] }
set ptop 0
foreach d [list $D(MPL) $D(MPS)] { set ptop [expr {max($ptop, $Y(r1) + [fw $d] + 0.435)}] }
set T(in)   [up1 [expr {$r1top + 0.6}]]
set T(out2) [up1 [expr {max($ptop + 1.3, $T(in) + 0.7)}]]
set T(xo)   [expr {$T(out2) + 1.0}]
set T(vreg) [expr {$T(xo) + 1.7}]
set YLONG   [up1 [expr {($T(out) + $T(in)) / 2.0}]]

# MIMs by band group (g2 x4, g1 x2, g0 x1): band 2 in the row by the rail, the others in the
# outer row with 1.3 um between groups, the inner row on the outer row's columns. Bottom plates
# joined in a group; each plate is reached beside its cap, at x0 + MIMPW/2 - 1.03
set MIMG {2 2 2 2 1 1 0}
set COLX {}
set x [expr {1.5 + $MIMPW / 2.0}]
set g0 -1
foreach g $MIMG {
    if {$g == 2} continue
    if {$g0 >= 0 && $g != $g0} { set x [expr {$x + 1.3}] }
    set g0 $g
    lappend COLX $x
    set x [expr {$x + $MIMPW}]
}
set MIMX {}
set MIMY {}
set ni 0
set no 0
foreach g $MIMG {
    if {$g == 2} {
        set k [expr {min($ni, [llength $COLX] - 1)}]
        lappend MIMX [expr {[lindex $COLX $k] + ($ni - $k) * $MIMPW}]
        lappend MIMY $Y(mimi)
        incr ni
    } else {
        lappend MIMX [lindex $COLX $no]
        lappend MIMY $Y(mimo)
        incr no
    }
}
set mimright 0
foreach x0 $MIMX { set mimright [expr {max($mimright, $x0 + $MIMPW / 2.0)}] }
set MIMSPOT [expr {$MIMPW / 2.0 - 1.03}]

# each MIM's switch in row 2: under the plate's contact for the inner row, one lane to the left
# for the outer row, whose stub jogs between the rows; row 2 is kept clear there
set MBCX {}
foreach x0 $MIMX y $MIMY { lappend MBCX [expr {$x0 + $MIMSPOT - ($y > $Y(mimo) ? 0 : 1.6)}] }
set BUSY {}
foreach xb $MBCX { lappend BUSY [list [expr {$xb - [span $MBC] - 0.45}] [expr {$xb + 0.45}]] }
# first x at or after x where a device of this span keeps clear of every MIM switch
proc free2 {x sp} {
    set moved 1
    while {$moved} {
        set moved 0
        foreach b $::BUSY {
            lassign $b lo hi
            if {$x - 0.45 < $hi && $x + $sp + 0.45 > $lo} { set x [expr {$hi + 0.45}]; set moved 1 }
        }
    }
    return $x
}

# x plan: control device, band legs, substrate tap, base and control legs, latch
set X(mcc) [free2 1.2 [span $MCC]]
set x [expr {$X(mcc) + [span $MCC] + 0.9}]
set LEGS {}
foreach k {0 1 2} n {1 2 4} {
    foreach pair [list [list MS MI band$k] [list MSC MIC vb$k]] {
        lassign $pair sw in gate
        set x [free2 $x [span [legspec [set $sw] $n]]]
        lappend LEGS [list $sw$k $in$k $sw $in $x $gate $n]
        set x [expr {$x + [span [legspec [set $sw] $n]] + 0.9}]
    }
}
set X(legs) [lindex $LEGS 0 4]
set X(tap)  [expr {$x - 0.4}]
set X(mb)   [expr {$X(tap) + 0.5 + 0.75}]
set X(mci)  [expr {$X(mb) + [span $D(MB)] + 0.9}]
set X(nw)   [expr {$X(mci) + [span $D(MCI)] + 1.36}]
set X(mpl)  [expr {$X(nw) + 1.3}]
set X(mps)  [expr {$X(mpl) + [span $D(MPL)] + 0.9}]
set X(nwr)  [expr {$X(mps) + [span $D(MPS)] + 1.1}]
set J1      [expr {$X(nwr) + 0.4}]
set J2      [expr {$J1 + 1.0}]
set SIDEW   [up1 [expr {max($mimright + 0.3, $J2 + 0.8)}]]
# the side's own ring tracks are kept short: out in channel 1 over the input row, out and the
# latch gate in channel 2 beside the latch, in over the input devices
# the taller latch device stands on row 1: its out strips reach channel 1 at their foot
set LLOW [expr {[fw $D(MPS)] >= [fw $D(MPL)] ? "MPS" : "MPL"}]
set XLOW [expr {$X([string tolower $LLOW]) + ([lindex $D($LLOW) 3] - 1) * [pitch $D($LLOW)]}]
set SPAN(out)  [list [expr {$X(legs) - 0.2}] [expr {$XLOW + 0.3}]]
set SPAN(out2) [list [expr {$X(mpl) + [pitch $D(MPL)] - 0.3}] [expr {$J2 + 0.3}]]
set SPAN(xo)   [list [expr {$X(mpl) - 0.63}] [expr {$J2 + 0.3}]]
set SPAN(in)   [list [expr {$X(legs) - 0.63}] [expr {$X(mci) - 0.23}]]

# ================================================================================================
# stage side: latch, input and control legs, band legs, taps
# ================================================================================================
proc side {} {
    global Y T X J1 J2 MIMX MIMY MIMG MBCX MIMGAP MIMPW MIMPH MIMSPOT SIDEW SPAN LEGS D LLOW
    global MPL MPS MB MCI MCC MI MS MIC MSC MBC CB
    cellname create ring_side
    pushstack ring_side
    set ::rails [list $Y(rail)]
    set ::m1rails [list $Y(rail)]

    # vss rail and its tie to channel 1
    ptap 0 [expr {$Y(rail) - 0.25}] $SIDEW [expr {$Y(rail) + 0.25}]
    V1 0.3 $Y(rail)
    M2 0.3 $Y(rail) $T(vss)
    V2 0.3 $T(vss)

    # control device under the input row
    set strips {}
    for {set i 0} {$i <= [lindex $MCC 3]} {incr i} { lappend strips [expr {$i % 2 ? $T(sc) : $Y(rail)}] }
    mos MCC $MCC $X(mcc) $Y(r2) $T(vcg) $strips

    # band legs: switch below, input device above on the same strips
    foreach l $LEGS {
        lassign $l sname iname sw in x gate n
        leg $sname $iname [set ::$sw] [set ::$in] $x $T($gate) $n
    }

    # capacitive band legs: one switch for each MIM, reached by a metal2 stub
    set jog [expr {$Y(mimo) + $MIMPH + $MIMGAP / 2.0}]
    lappend ::rails $jog
    set j 0
    foreach x0 $MIMX y $MIMY g $MIMG xb $MBCX {
        mim CB$j $CB $x0 $y
        set xc [expr {$x0 + $MIMSPOT}]
        set yc [expr {$y + $MIMPH - 0.6}]
        if {$y > $Y(mimo)} {
            mos MBC$j $MBC [expr {$xb - [span $MBC]}] $Y(r2) $T(bn$g) [list $Y(rail) $yc]
        } else {
            mos MBC$j $MBC [expr {$xb - [span $MBC]}] $Y(r2) $T(bn$g) [list $Y(rail) $jog]
            R metal2 [expr {$xb - 0.13}] [expr {$jog - 0.13}] [expr {$xc + 0.13}] [expr {$jog + 0.13}]
            M2 $xc $yc $jog
            V2 $xc $yc
        }
        incr j
    }
    # MIM groups share their bottom plate
    for {set j 1} {$j < [llength $MIMX]} {incr j} {
        if {[lindex $MIMG $j] != [lindex $MIMG $j-1] || [lindex $MIMY $j] != [lindex $MIMY $j-1]} continue
        set y [lindex $MIMY $j]
        R metal3 [lindex $MIMX $j-1] [expr {$y - 0.3}] [lindex $MIMX $j] [expr {$y + 0.3}]
    }

    # top plates to out: a bar along the side's outer edge, one metal4 strap a column up over both
    # rows' top plates, and one strap on to channel 1's out track
    set yb2 [expr {$Y(mimo) - $MIMPH - 0.25}]
    set yb1 [expr {$yb2 - 0.5}]
    set cols [lsort -real -unique [lmap x0 $MIMX {expr {$x0 - 0.75}}]]
    foreach x $cols { R metal4 [expr {$x - 0.25}] $yb1 [expr {$x + 0.25}] $Y(mimi) }
    R metal4 [expr {[lindex $cols 0] - 0.25}] $yb1 [expr {[lindex $cols end] + 0.25}] $yb2
    lassign $SPAN(out) o1 o2
    set xs {}
    foreach x $cols { if {$x > $o1 + 0.5 && $x < $o2 - 0.5} { lappend xs $x } }
    if {![llength $xs]} { error "ring_side: no MIM under the out track" }
    set x [lindex $xs end]
    R metal4 [expr {$x - 0.25}] $Y(mimi) [expr {$x + 0.25}] $T(out)
    V3 $x $T(out)

    # substrate taps inside the input row, at both ends of the band legs
    foreach xt [list [expr {$X(legs) - 1.3}] [expr {$X(tap) + 0.25}]] {
        ptap [expr {$xt - 0.25}] $Y(r1) [expr {$xt + 0.25}] [expr {$Y(r1) + 3.0}]
        V1 $xt [expr {$Y(r1) + 0.4}]
        M2 $xt [expr {$Y(r1) + 0.4}] $T(vss)
        V2 $xt $T(vss)
    }

    # base leg and control leg's input device, out on the inner strips
    set sb {}
    set sc {}
    for {set i 0} {$i <= [lindex $D(MB) 3]} {incr i} { lappend sb [expr {$i % 2 ? $T(out) : $T(vss)}] }
    for {set i 0} {$i <= [lindex $D(MCI) 3]} {incr i} { lappend sc [expr {$i % 2 ? $T(out) : $T(sc)}] }
    mos MB $D(MB) $X(mb) $Y(r1) $T(in) $sb
    mos MCI $D(MCI) $X(mci) $Y(r1) $T(in) $sc

    # latch in its well, inside an n-tap guard ring tied to vreg at one corner
    set ytop [expr {$Y(r1) + max([fw $D(MPL)], [fw $D(MPS)]) + 0.435}]
    R nwell $X(nw) [expr {$Y(r1) - 1.5}] $X(nwr) [expr {$ytop + 1.0}]
    nring [expr {$X(nw) + 0.2}] [expr {$Y(r1) - 1.3}] [expr {$X(nwr) - 0.2}] [expr {$ytop + 0.8}] 0.45
    set xn [expr {$X(nw) + 0.425}]
    set yn [expr {$ytop + 0.575}]
    R mcon [expr {$xn - 0.085}] [expr {$yn - 0.085}] [expr {$xn + 0.085}] [expr {$yn + 0.085}]
    V1 $xn $yn
    M2 $xn $yn $T(vreg)
    V2 $xn $T(vreg)
    foreach name {MPL MPS} {
        set d $D($name)
        set st {}
        for {set i 0} {$i <= [lindex $d 3]} {incr i} { lappend st [expr {$i % 2 ? $T(out2) : $T(vreg)}] }
        mos $name $d $X([string tolower $name]) [expr {$ytop - 0.435 - [fw $d]}] $T(xo) $st
    }

    # out in both channels, through the latch's out strips
    set d $D($LLOW)
    set yb [expr {$ytop - 0.435 - [fw $d]}]
    for {set i 1} {$i <= [lindex $d 3]} {incr i 2} {
        set x [expr {$X([string tolower $LLOW]) + $i * [pitch $d]}]
        V1 $x [expr {$yb + 0.26}]
        M2 $x [expr {$yb + 0.26}] $T(out)
        V2 $x $T(out)
    }

    # channel tracks: shared nets run edge to edge, the side's own stop short of it
    foreach n {bn2 bn1 bn0 vb2 vb1 vb0 band2 band1 band0 vcg vss vreg} { track $T($n) 0 $SIDEW }
    foreach n {out out2 xo in} { track $T($n) {*}$SPAN($n) }
    track $T(sc) [expr {$X(mcc) + [pitch $MCC] - 0.2}] [expr {$X(mci) + [span $D(MCI)] + 0.2}]
    popstack
}

# one band leg: switch in row 2, its input device in row 1 on the same strips
proc leg {sname iname sspec ispec x gate n} {
    global Y T
    set sd [legspec $sspec $n]
    set id [legspec $ispec $n]
    set yv [viay $Y(r2) [fw $sd] 1]
    set y1 [viay $Y(r1) [fw $id] 0]
    lappend ::rails $yv $y1
    set rs {}
    set ri {}
    for {set i 0} {$i <= [lindex $id 3]} {incr i} {
        set s [expr {$i % 2 == 0}]
        lappend rs [expr {$s ? $y1 : $Y(rail)}]
        lappend ri [expr {$s ? $yv : $T(out)}]
    }
    set r [mos $sname $sd $x $Y(r2) $gate $rs]
    mos $iname $id $x $Y(r1) $T(in) $ri
    join2 $x [lindex $r 1] $yv
}

# ================================================================================================
# stage 2 fine legs, one cell for each side
# ================================================================================================
# channel 1 here holds fn1-7 and fine1-7 below vss and out; the MIMs sit low in row 2
for {set k 1} {$k <= 7} {incr k} {
    set T(fine$k) [expr {$T(vss) - 0.7 * (8 - $k)}]
    set T(fn$k)   [expr {$T(vss) - 0.7 * (15 - $k)}]
}
set CFPW  [expr {[lindex $CF 0] + 1.86}]
set CFP   [expr {$CFPW + 1.3}]
set CFX0  [expr {1.0 + $CFPW / 2.0}]
set Y(cf) [expr {$mimtop - $CFPH - 1.5}]
set FINEW [up1 [expr {$CFX0 + 6 * $CFP + $CFPW / 2.0 + 0.4}]]

proc fine {} {
    global Y T CFX0 CFP CFPW CFPH FINEW MFI MFW MFS CF
    cellname create ring_fine
    pushstack ring_fine
    set yf [viay $Y(r2) [fw $MFW] 1]
    set y1 [viay $Y(r1) [fw $MFI] 0]
    set ::rails [list $Y(rail) $yf $y1]
    set ::m1rails [list $Y(rail)]

    ptap 0 [expr {$Y(rail) - 0.25}] $FINEW [expr {$Y(rail) + 0.25}]
    V1 0.3 $Y(rail)
    M2 0.3 $Y(rail) $T(vss)
    V2 0.3 $T(vss)

    set cw [lindex $CF 0]
    for {set k 1} {$k <= 7} {incr k} {
        set x0 [expr {$CFX0 + ($k - 1) * $CFP}]
        set xb [expr {$x0 + $CFPW / 2.0 - 1.03}]
        set xs [expr {$xb - [span $MFS]}]
        set xw [expr {$xs - 0.9 - [span $MFW]}]
        set xi [expr {$xw + [span $MFW] - [span $MFI]}]
        mim CF$k $CF $x0 $Y(cf)
        # current part: switch in row 2, its input device above on the shared strip
        mos MFW$k $MFW $xw $Y(r2) $T(fine$k) [list $Y(rail) $y1]
        mos MFI$k $MFI $xi $Y(r1) $T(in) [list $T(out) $yf]
        # capacitive part: switch under its MIM's bottom-plate contact
        mos MFS$k $MFS $xs $Y(r2) $T(fn$k) [list $Y(rail) $Y(cf)]
        R metal4 [expr {$x0 - $cw / 2.0 + 0.1}] [expr {$Y(cf) + [lindex $CF 1] / 2.0 - 0.5}] [expr {$x0 + $cw / 2.0 - 1.6}] [expr {$Y(cf) + $CFPH + 0.75}]
        # substrate tap for the input device
        if {$k % 2} {
            set xt [expr {$xb + 1.2}]
            ptap [expr {$xt - 0.25}] $Y(r1) [expr {$xt + 0.25}] [expr {$Y(r1) + 1.0}]
            V1 $xt [expr {$Y(r1) + 0.5}]
            M2 $xt [expr {$Y(r1) + 0.5}] $T(vss)
            V2 $xt $T(vss)
        }
    }
    # top plates to out: tabs, a metal4 bar above the caps, one strap from its middle
    R metal4 [expr {$CFX0 - $cw / 2.0 + 0.1}] [expr {$Y(cf) + $CFPH + 0.25}] [expr {$CFX0 + 6 * $CFP + $cw / 2.0 - 1.6}] [expr {$Y(cf) + $CFPH + 0.75}]
    set x [expr {$CFX0 + 3 * $CFP - $cw / 2.0 + 0.6}]
    R metal4 [expr {$x - 0.25}] [expr {$Y(cf) + $CFPH + 0.25}] [expr {$x + 0.25}] $T(out)
    V3 $x $T(out)

    for {set k 1} {$k <= 7} {incr k} {
        track $T(fn$k) 0 [expr {$FINEW - 0.5}]
        track $T(fine$k) 0 [expr {$FINEW - 0.5}]
    }
    track $T(vss) 0 $FINEW
    track $T(vreg) 0 $FINEW
    track $T(out) 0.5 [expr {$FINEW - 0.5}]
    track $T(in) 0.5 [expr {$FINEW - 0.5}]
    popstack
}

# ================================================================================================
# shared columns: code inverters and band pass gates, with spines joining both halves
# ================================================================================================
# spines: {net yB yA}; devices: {name spec gate-net strip-nets}, nfets then pfets. Every net but
# vss and vreg is taken up to a jog level of its own and across to its spine.
proc column {name width spines devices from {cap {}}} {
    global Y T
    cellname create $name
    pushstack $name
    set yt [expr {$Y(r1) - 1.0}]
    set ::rails [list $yt]
    set ::m1rails {}
    set nsp [llength $spines]
    set xd [expr {0.6 + 0.8 * $nsp + 0.9}]

    set i 0
    foreach s $spines {
        lassign $s net yb ya
        set x [expr {0.6 + 0.8 * $i}]
        set SX($net) $x
        R metal4 [expr {$x - 0.21}] $yb [expr {$x + 0.21}] $ya
        V3 $x $yb
        V3 $x $ya
        incr i
    }

    # jog levels
    set j 0
    foreach d $devices {
        foreach n [concat [lindex $d 2] [lindex $d 3]] {
            if {$n in {vss vreg ""} || [info exists LV($n)]} continue
            set LV($n) [expr {$Y(r1) + 3.5 + 0.7 * $j}]
            set ::LVL($name,$n) $LV($n)
            if {$LV($n) + 0.2 > $T(vreg) - 0.5} { error "$name: no room for the jog of $n" }
            if {[info exists SX($n)]} { set XL($n) $SX($n); set XM($n) $SX($n) }
            incr j
        }
    }
    proc reach {n x} {
        upvar XL XL XM XM
        if {![info exists XL($n)]} { set XL($n) $x; set XM($n) $x }
        set XL($n) [expr {min($XL($n), $x)}]
        set XM($n) [expr {max($XM($n), $x)}]
    }

    set np 0
    set x $xd
    set pstart 0
    set ptop 0
    foreach d $devices {
        lassign $d dname spec gnet snets
        set type [lindex $spec 0]
        set pfet [string match pfet* $type]
        if {$pfet && !$np} {
            # nwell and its tap ahead of the first pfet
            set np 1
            ptap [expr {$xd - 1.2}] [expr {$yt - 0.25}] [expr {$x - 0.5}] [expr {$yt + 0.25}]
            V1 [expr {$xd - 1.0}] $yt
            M2 [expr {$xd - 1.0}] $yt $T(vss)
            V2 [expr {$xd - 1.0}] $T(vss)
            set pstart [expr {$x + 0.3}]
            ntap [expr {$x + 0.6}] [expr {$Y(r1) + 0.3}] [expr {$x + 1.1}] [expr {$Y(r1) + 2.4}]
            V1 [expr {$x + 0.85}] [expr {$Y(r1) + 2.1}]
            M2 [expr {$x + 0.85}] [expr {$Y(r1) + 2.1}] $T(vreg)
            V2 [expr {$x + 0.85}] $T(vreg)
            set x [expr {$x + 2.2}]
        }
        if {$type eq "res"} {
            # poly resistor standing up: low end to vss or a level, high end to a level
            set l [lindex $spec 1]
            set yo [expr {$Y(r1) + 2.4 + $l / 2.0}]
            set g [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 w 0.35 l $l guard 0]
            box 0 0 0 0
            getcell $g child 0 0 parent [um $x] [um $yo]
            identify $dname
            foreach n $snets ye [list [expr {$yo - $l / 2.0 - 1.0}] [expr {$yo + $l / 2.0 + 1.0}]] {
                V1 $x $ye
                if {$n eq "vss"} {
                    M2 $x $ye $yt
                    V1 $x $yt
                } else {
                    M2 $x $ye $LV($n)
                    V2 $x $LV($n)
                    reach $n $x
                }
            }
            set x [expr {$x + 1.6}]
            continue
        }
        set thick [string match *03v3* $type]
        if {$thick} { set x [expr {$x + 1.0}] }
        if {!$pfet && [fw $spec] > 10.0} {
            # a tall nfet gets a substrate tap of its own height beside it
            set xp [expr {$x + 0.3}]
            ptap $xp $Y(r1) [expr {$xp + 0.5}] [expr {$Y(r1) + [fw $spec]}]
            V1 [expr {$xp + 0.25}] [expr {$Y(r1) + 0.4}]
            M2 [expr {$xp + 0.25}] [expr {$Y(r1) + 0.4}] $yt
            V1 [expr {$xp + 0.25}] $yt
            set x [expr {$xp + 1.25}]
        }
        set targets {}
        foreach n $snets {
            if {$n eq "vss"} { lappend targets $yt } elseif {$n eq "vreg"} { lappend targets $T(vreg) } else { lappend targets $LV($n) }
        }
        set r [mos $dname $spec $x $Y(r1) $LV($gnet) $targets]
        reach $gnet [expr {$x - 0.43}]
        set k 0
        foreach n $snets {
            set xs [expr {$x + $k * [pitch $spec]}]
            if {$n eq "vss"} { V1 $xs $yt } elseif {$n ne "vreg"} { reach $n $xs }
            incr k
        }
        if {$pfet} { set ptop [expr {max($ptop, $Y(r1) + [fw $spec] + 0.435)}] }
        set x [expr {[lindex $r 1] + 0.9 + ($thick ? 1.0 : 0.0)}]
    }
    if {$np} {
        # a second well tap after the last pfet
        set xn [expr {$x - 0.2}]
        ntap $xn [expr {$Y(r1) + 0.3}] [expr {$xn + 0.5}] [expr {$Y(r1) + 2.4}]
        V1 [expr {$xn + 0.25}] [expr {$Y(r1) + 2.1}]
        M2 [expr {$xn + 0.25}] [expr {$Y(r1) + 2.1}] $T(vreg)
        V2 [expr {$xn + 0.25}] $T(vreg)
        set x [expr {$xn + 1.2}]
        R nwell $pstart [expr {$Y(r1) - 0.7}] [expr {$x - 0.3}] [expr {max($Y(r1) + 2.9, $ptop + 0.3)}]
    }
    # the column's width follows from its devices: rails, shared tracks, spine tracks
    set width [up1 [expr {max($width, $x + 0.5)}]]
    ptap 0 0 $width 0.6
    R via1 0.3 0.17 [expr {$width - 0.3}] 0.43
    R metal2 0 0 $width 0.6
    track $T(vss) 0 $width
    track [expr {2 * $T(vreg) - $T(vss)}] 0 $width
    track $T(vreg) 0 $width
    foreach s $spines {
        lassign $s net yb ya
        set xs $SX($net)
        if {$from eq "right"} {
            track $yb [expr {$xs - 0.2}] $width
            track $ya [expr {$xs - 0.2}] $width
        } else {
            track $yb 0 [expr {$xs + 0.2}]
            track $ya 0 [expr {$xs + 0.2}]
        }
    }
    foreach n [array names LV] { set ::LVX($name,$n) $XL($n) }

    # hold capacitor under channel 1: top plate to its spine by metal4, bottom plate to the rail
    if {$cap ne {}} {
        lassign $cap cname cspec cnet
        set pw [expr {[lindex $cspec 0] + 1.86}]
        set ph [expr {[lindex $cspec 1] / 2.0 + 0.2}]
        set yc [expr {$T(bn2) - 0.2 - 0.5 - $ph}]
        set xc [expr {$xd + $pw / 2.0}]
        mim $cname $cspec $xc $yc
        R metal4 [expr {$SX($cnet) - 0.21}] [expr {$yc - 0.5}] [expr {$SX($cnet) + 0.21}] $T($cnet)
        R metal4 [expr {$SX($cnet) - 0.21}] [expr {$yc - 0.5}] [expr {$xc - 1.0}] [expr {$yc + 0.5}]
        set xs [expr {$xc + $pw / 2.0 - 1.03}]
        V2 $xs [expr {$yc - $ph + 0.5}]
        M2 $xs [expr {$yc - $ph + 0.5}] 0.3
    }

    foreach n [array names LV] { track $LV($n) [expr {$XL($n) - 0.2}] [expr {$XM($n) + 0.2}] }
    foreach n [array names LV] { if {[info exists SX($n)]} { V3 $SX($n) $LV($n) } }
    popstack
    return $width
}

# ================================================================================================
# top: fine column, fine cells, stages 2 1 3 (A mirrored above B), band column
# ================================================================================================
set UH  [expr {2 * $T(vreg)}]
set GAP 3.0
set globals {bn2 bn1 bn0 vb2 vb1 vb0 band2 band1 band0 vcg vss}
proc mir {y} { return [expr {$::UH - $y}] }

# metal3 track pieces across a gap, in both halves
proc bridge {x1 x2 ys} {
    foreach y $ys {
        track $y $x1 $x2
        track [mir $y] $x1 $x2
    }
}

# a net taken from one track to another through a metal4 riser
proc riser {x y1 y2 {low 1}} {
    R metal4 [expr {$x - 0.21}] $y1 [expr {$x + 0.21}] $y2
    if {$low} { V3 $x $y1 }
    V3 $x $y2
}

proc portlabel {name x y layer} {
    R $layer [expr {$x - 0.3}] [expr {$y - 0.2}] [expr {$x + 0.3}] [expr {$y + 0.2}]
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
}

proc top {} {
    global T UH GAP SIDEW FINEW SPAN J1 J2 YLONG globals MFI MFW MINN MINP MGN MGP MGD
    global MND MVI RV RND MPD MPM CVG
    # fine column
    set spines {}
    set devs {}
    for {set k 1} {$k <= 7} {incr k} {
        lappend spines [list fine$k $T(fine$k) [mir $T(fine$k)]]
        lappend spines [list fn$k $T(fn$k) [mir $T(fn$k)]]
    }
    for {set k 1} {$k <= 7} {incr k} { lappend devs [list MFNN$k $MINN fine$k [list vss fn$k]] }
    for {set k 1} {$k <= 7} {incr k} { lappend devs [list MFNP$k $MINP fine$k [list vreg fn$k]] }
    set cw [column ring_finebank 0 $spines $devs right]

    # band column: band inverters and pass gates, and the control gate vcg
    set spines {}
    foreach n {vcg band0 band1 band2 bn0 bn1 bn2 vb0 vb1 vb2 vss} { lappend spines [list $n $T($n) [mir $T($n)]] }
    set devs {}
    foreach k {0 1 2} { lappend devs [list MBNN$k $MINN band$k [list vss bn$k]] }
    foreach k {0 1 2} { lappend devs [list MGN$k $MGN band$k [list vcg vb$k]] }
    foreach k {0 1 2} { lappend devs [list MGD$k $MGD bn$k [list vss vb$k]] }
    lappend devs [list MND $MND vcg [alt vcs vcg [lindex $MND 3]]]
    lappend devs [list MVI $MVI vctrl [list vci vcd]]
    lappend devs [list RV [list res [lindex $RV 1]] "" [list vss vci]]
    lappend devs [list RND [list res [lindex $RND 1]] "" [list vss vcs]]
    foreach k {0 1 2} { lappend devs [list MBNP$k $MINP band$k [list vreg bn$k]] }
    foreach k {0 1 2} { lappend devs [list MGP$k $MGP bn$k [list vcg vb$k]] }
    lappend devs [list MPD $MPD vcd [alt vreg vcd [lindex $MPD 3]]]
    lappend devs [list MPM $MPM vcd [alt vreg vcg [lindex $MPM 3]]]
    set bw [column ring_bandbank 0 $spines $devs left [list CVG $CVG vcg]]

    fine
    side

    cellname create ring_core
    load ring_core
    box 0 0 0 0
    getcell ring_finebank child 0 0 parent 0 0
    identify XFC
    set xf $cw
    getcell ring_fine child 0 0 parent [um $xf] 0
    identify XF2B
    getcell ring_fine v child 0 0 parent [um $xf] [um $UH]
    identify XF2A
    set x [expr {$xf + $FINEW + 1.0}]
    set xe [expr {$xf + $FINEW - 0.6}]
    bridge $xe [expr {$x + 0.6}] [list $T(vss)]
    track $T(vreg) $xe [expr {$x + 0.6}]
    bridge $xe [expr {$x + [lindex $SPAN(out) 0] + 0.5}] [list $T(out)]
    bridge $xe [expr {$x + [lindex $SPAN(in) 0] + 0.5}] [list $T(in)]

    foreach s {2 1 3} {
        set XU($s) $x
        getcell ring_side child 0 0 parent [um $x] 0
        identify XS${s}B
        getcell ring_side v child 0 0 parent [um $x] [um $UH]
        identify XS${s}A
        # latch cross: A's xo is B's out, B's xo is A's out
        riser [expr {$x + $J1}] $T(out2) [mir $T(xo)]
        riser [expr {$x + $J2}] $T(xo) [mir $T(out2)]
        set x [expr {$x + $SIDEW + $GAP}]
    }
    set xb [expr {$x - $GAP}]
    getcell ring_bandbank child 0 0 parent [um $xb] 0
    identify XBC

    # gaps between stages: shared tracks bridged
    foreach s {2 1} {
        set g [expr {$XU($s) + $SIDEW}]
        bridge [expr {$g - 0.3}] [expr {$g + $GAP + 0.3}] [lmap n $globals {set T($n)}]
        track $T(vreg) [expr {$g - 0.3}] [expr {$g + $GAP + 0.3}]
    }

    # ends of the side's ring tracks, in the top cell's x
    foreach s {1 2 3} {
        foreach n {out2 xo in} {
            set LO($s,$n) [expr {$XU($s) + [lindex $SPAN($n) 0] + 0.5}]
            set HI($s,$n) [expr {$XU($s) + [lindex $SPAN($n) 1] - 0.5}]
        }
    }

    # ring, stage 1 to stage 2 (gap 2|1): A2 in = op1 (A1 xo), B2 in = on1 (B1 xo)
    set g [expr {$XU(2) + $SIDEW}]
    set p1 [expr {$g + 0.6}]
    set p2 [expr {$g + 1.5}]
    track [mir $T(in)] $HI(2,in) [expr {$p2 + 0.2}]
    track [mir $T(xo)] [expr {$p2 - 0.2}] $LO(1,xo)
    riser $p2 [mir $T(in)] [mir $T(xo)]
    track $T(in) $HI(2,in) [expr {$p2 + 0.2}]
    track $T(xo) [expr {$p2 - 0.2}] $LO(1,xo)
    riser $p2 $T(xo) $T(in)

    # stage 2 to stage 3, over stage 1, from stage 2's latch gate tracks: B2's xo carries on2 to
    # B3 in, A2's xo carries op2 to A3 in, each in its own half
    set h [expr {$XU(1) + $SIDEW}]
    set q1 [expr {$h + 0.6}]
    set q2 [expr {$h + 1.5}]
    set q3 [expr {$h + 2.4}]
    track $T(xo) $HI(2,xo) [expr {$p1 + 0.2}]
    riser $p1 $YLONG $T(xo) 0
    R metal4 [expr {$p1 - 0.21}] [expr {$YLONG - 0.21}] [expr {$q2 + 0.21}] [expr {$YLONG + 0.21}]
    riser $q2 $YLONG $T(in) 0
    track $T(in) [expr {$q2 - 0.2}] $LO(3,in)
    track [mir $T(xo)] $HI(2,xo) [expr {$p1 + 0.2}]
    riser $p1 [mir $YLONG] [mir $T(xo)] 0
    R metal4 [expr {$p1 - 0.21}] [mir [expr {$YLONG + 0.21}]] [expr {$q3 + 0.21}] [mir [expr {$YLONG - 0.21}]]
    riser $q3 [mir $YLONG] [mir $T(in)] 0
    track [mir $T(in)] [expr {$q3 - 0.2}] $LO(3,in)

    # stage 3 to stage 1 (gap 1|3): A1 in = on3 (A3 out), B1 in = op3 (B3 out)
    track [mir $T(in)] $HI(1,in) [expr {$q1 + 0.2}]
    track [mir $T(out2)] [expr {$q1 - 0.2}] $LO(3,out2)
    riser $q1 [mir $T(in)] [mir $T(out2)]
    track $T(in) $HI(1,in) [expr {$q1 + 0.2}]
    track $T(out2) [expr {$q1 - 0.2}] $LO(3,out2)
    riser $q1 $T(out2) $T(in)

    # ports
    foreach s {1 2 3} {
        portlabel op$s [expr {$XU($s) + [lindex $SPAN(out2) 0] + 0.5}] $T(out2) metal3
        portlabel on$s [expr {$XU($s) + [lindex $SPAN(out2) 0] + 0.5}] [mir $T(out2)] metal3
    }
    for {set k 1} {$k <= 7} {incr k} { portlabel fine$k [expr {$cw - 0.5}] $T(fine$k) metal3 }
    foreach n {band0 band1 band2} { portlabel $n [expr {$xb + 0.3}] $T($n) metal3 }
    portlabel vctrl [expr {$xb + $::LVX(ring_bandbank,vctrl)}] $::LVL(ring_bandbank,vctrl) metal3
    portlabel vreg [expr {$XU(1) + 1.0}] $T(vreg) metal3
    portlabel vss [expr {$XU(1) + 1.0}] $T(vss) metal3
}

# ================================================================================================
# build
# ================================================================================================
top
load ring_core
select top cell
cd $out
writeall force
gds write ring_core.gds
quit -noprompt
