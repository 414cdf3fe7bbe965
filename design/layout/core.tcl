# core.tcl: Magic script that draws the cell `core` (pair and boost, build/netlist/core.spice)
# from the kit's device generators. Run by `make layout` in build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc core.tcl
# It writes core.mag and core_magic.gds there; design/layout/extblock.py then adds EXTBlock over
# the rppd resistors (Magic writes none) and gives build/layout/core.gds.
#
# Floorplan, one vertical symmetry axis at x = 0, bottom to top:
#   Rg row (two horizontal 15 kohm rppd, vg at the axis) / vss rail / Rd row / ss bars /
#   Ms row / pad bars (inp inn) / g1 collectors / M1 row / drain bars (dp dn) / M2 row with R1 /
#   g2 collectors / s2 bars / Rs2 row / vdd rail / R2 row (vbp at the axis).
# Every matched pair is split into four arrays at x = -1.5P -0.5P +0.5P +1.5P, side a outside
# and side b inside (A B B A, common centroid on the axis), with a two-finger dummy at each row
# end. Cc and Cac stand in two cap columns, side a left and side b right, mirrored. The small
# caps sit over the rows' gaps, side a's and side b's mirrored: Cx in the M1 row's outer gaps,
# Cn (M1's Miller neutralisation) in its middle gap and Cn2 (M2's) above it, either side of the
# axis, where both gate lines and both drain bars cross, so each cross wire is one via stack.
# Layers: M1 rings, taps and supply straps; M2 gates and resistor heads; M3 drain and source
# combs and their bars; M4 the bars that join the outer (a) arrays; M5/TopMetal1 the MIM caps.

# ---------------------------------------------------------------- sizes (one line each)
# The schematic's sizes (design/xschem/pair.sch, boost.sch); lengths and widths in um.
# RF MOS: each side is two arrays of nf fingers (schematic m = 2 nf, ng = 1), finger w x l
set M1nf 6  ; set M1w 6.0 ; set M1l 0.13    ;# M1a/M1b, CG input pair (rfnmos)
set MSnf 10 ; set MSw 4.4 ; set MSl 0.50    ;# Msa/Msb, core sinks on vbs (rfnmos)
set M2nf 11 ; set M2w 2.0 ; set M2l 0.13    ;# M2a/M2b, PMOS boost (rfpmos)
set DUMnf 2                                 ;# fingers of each row-end dummy
# rppd, all 1 um wide, bar 0: segments in parallel per array (two arrays a side), length
set RDn 10  ; set RDl 1.68                  ;# Rda/Rdb, sink degeneration (m = 2 RDn)
set RS2n 11 ; set RS2l 15.0                 ;# Rs2a/Rs2b, boost degeneration (m = 2 RS2n)
set R1l 4.72                                ;# R1a/R1b, loads, m = 2 (R1a: one segment at each row end, R1b: two on the axis)
set RGl 57.8                                ;# Rga/Rgb, M1 gate bias from vg
set R2l 57.8                                ;# R2a/R2b, M2 gate bias from vbp
# cap_cmim, square, side
set CCs 40.0                                ;# Cca/Ccb, cross-coupling to M1's gates
set CACs 25.8                               ;# Caca/Cacb, AC coupling to M2's gates
set CXs 4.47                                ;# Cxa/Cxb, neutralising, drain to own pad
set CNs 5.44                                ;# Cna/Cnb, M1's Miller neutralisation, gate to the opposite drain
set CN2s 3.65                               ;# Cn2a/Cn2b, M2's Miller neutralisation, gate to the opposite drain

# ---------------------------------------------------------------- drawing helpers
cellname rename (UNNAMED) core
load core
snap internal

proc g {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
# paint a rectangle (corners in um, any order)
proc R {layer x1 y1 x2 y2} {
    set xa [g [expr {min($x1,$x2)}]]; set xb [g [expr {max($x1,$x2)}]]
    set ya [g [expr {min($y1,$y2)}]]; set yb [g [expr {max($y1,$y2)}]]
    box values ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}
# a via stack from metal lo to metal hi over the box; each metal grows 0.05 past the cuts
proc V {lo hi x1 y1 x2 y2} {
    for {set k $lo} {$k < $hi} {incr k} {
        if {$k == 5} {
            # TopVia1: Metal5 comes with the cut area, TopMetal1 at least 1.64 wide around it
            R via5 $x1 $y1 $x2 $y2
            set e [expr {max(0.32, (1.64 - min($x2-$x1, $y2-$y1)) / 2.0)}]
            R m6 [expr {$x1-$e}] [expr {$y1-$e}] [expr {$x2+$e}] [expr {$y2+$e}]
        } else {
            R via$k $x1 $y1 $x2 $y2
            R m$k [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
            set u [expr {$k+1}]
            R m$u [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
        }
    }
}
# a via stack over a square of side s centred at (x, y)
proc VS {lo hi x y {s 0.62}} {
    set h [expr {$s/2.0}]
    V $lo $hi [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
# a port label on metal in the top cell
proc PORT {name layer x1 y1 x2 y2} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}
# place a kit generator cell centred at (cx, cy), optionally turned by 90 degrees
proc place {inst gen cx cy turn args} {
    box values 0 0 0 0
    eval magic::gencell sg13g2::$gen $inst $args doports 0
    select cell $inst
    if {$turn} { rotate 90 }
    set b [box values]
    set ox [expr {([lindex $b 0] + [lindex $b 2]) / 2.0}]
    set oy [expr {([lindex $b 1] + [lindex $b 3]) / 2.0}]
    move e [g [expr {$cx - $ox}]]um
    move n [g [expr {$cy - $oy}]]um
    select clear
}

# ---------------------------------------------------------------- RF MOS arrays
# Geometry of the kit's RF MOS (one contact column): finger pitch l + 0.38, S/D strip i at
# cx + (i - nf/2) p with Metal2 over w - 0.27, gate straps on Metal2 0.12..0.32 beyond the
# diffusion, guard ring Metal1 outer edge nf p/2 + 0.85 and w/2 + 0.67 from the centre.
proc pitch {l} { return [expr {$l + 0.38}] }
proc ringx {nf l} { return [expr {$nf * [pitch $l] / 2.0 + 0.85}] }
proc ringy {w} { return [expr {$w / 2.0 + 0.67}] }
proc stripx {cx nf l i} { return [expr {$cx + ($i - $nf / 2.0) * [pitch $l]}] }

# Drain and source Metal2 (and Via1) cover only the half of each finger that faces its bar
# (the kit generator's anchored via coverage), so they do not run side by side either.
set COV 50
# draw one array; kind rfnmos or rfpmos; dir: 1 drains out north (sources south), -1 the reverse.
# The drains are the odd strips, which the generator calls sources (it starts with a drain).
# An odd-fingered array has a drain at one end: left of the axis the even strips are the drains
# (flip 1), so the row stays a mirror image about the axis (drain ends outward).
proc flip {cx nf} { return [expr {($nf % 2) && $cx < 0}] }
proc mos {inst kind cx cy nf w l {dir 0}} {
    global COV
    if {$dir == 0} {
        place $inst sg13_lv_$kind $cx $cy 0 w $w l $l nf $nf m 1
    } else {
        set vs [expr {$dir > 0 ? "-$COV" : "+$COV"}]
        set vd [expr {$dir > 0 ? "+$COV" : "-$COV"}]
        if {[flip $cx $nf]} { lassign [list $vd $vs] vs vd }
        place $inst sg13_lv_$kind $cx $cy 0 w $w l $l nf $nf m 1 viasrc $vs viadrn $vd
    }
}
# the strips of one parity (0: even, the ends; 1: odd, inner; swapped where flip) out on Metal3
# to y = yt. Each Metal3 strip covers only the end of its Metal2 strip that faces its bar (at most
# 1.5 um), so drain and source Metal3 do not run side by side over the fingers: less drain-source
# coupling.
proc comb {cx cy nf w l parity yt} {
    global COV
    set parity [expr {$parity ^ [flip $cx $nf]}]
    set hs [expr {$w / 2.0 - 0.135}]
    set ov [expr {min(1.5, $COV / 100.0 * ($w - 0.36) + 0.09)}]
    for {set i $parity} {$i <= $nf} {incr i 2} {
        set x [stripx $cx $nf $l $i]
        if {$yt > $cy} {
            R via2 [expr {$x-0.1}] [expr {$cy+$hs-$ov+0.05}] [expr {$x+0.1}] [expr {$cy+$hs-0.05}]
            R m3 [expr {$x-0.1}] [expr {$cy+$hs-$ov}] [expr {$x+0.1}] $yt
        } else {
            R via2 [expr {$x-0.1}] [expr {$cy-$hs+0.05}] [expr {$x+0.1}] [expr {$cy-$hs+$ov-0.05}]
            R m3 [expr {$x-0.1}] [expr {$cy-$hs+$ov}] [expr {$x+0.1}] $yt
        }
    }
}
# the gate straps out on Metal2 from the top (dir 1) or bottom (dir -1) strap to y = yt
proc gate {cx cy nf w l dir yt} {
    set ys [expr {$cy + $dir * ($w / 2.0 + 0.22)}]
    set h [expr {$nf % 2 ? 0.2 : [pitch $l] / 2.0 + 0.1}]
    R m2 [expr {$cx-$h}] $ys [expr {$cx+$h}] $yt
}
# a dummy: every terminal on its ring (Metal1 over the whole array)
proc dummy {cx cy nf w l} {
    set hx [ringx $nf $l]; set hy [ringy $w]
    R m1 [expr {$cx-$hx}] [expr {$cy-$hy}] [expr {$cx+$hx}] [expr {$cy+$hy}]
}
# a tap between two rings (x1 < x2 their facing Metal1 outer edges), ring height 2 hy:
# p+ (nmos, psd/psc) or n+ in NWell (pmos, nsd/nsc), merged with the rings' diffusion; its
# Metal1 keeps 0.25 off the rings (a ring widened by Metal1 breaks M1.e against its gate ring)
proc tap {kind x1 x2 cy hy} {
    if {$kind eq "rfnmos"} { set d psd; set c psc } else { set d nsd; set c nsc }
    if {$kind ne "rfnmos"} {
        R nwell [expr {$x1-0.1}] [expr {$cy-$hy-0.38}] [expr {$x2+0.1}] [expr {$cy+$hy+0.38}]
    }
    R $d [expr {$x1-0.2}] [expr {$cy-$hy-0.07}] [expr {$x2+0.2}] [expr {$cy+$hy+0.07}]
    if {$x2 - $x1 > 1.0} {
        R $c [expr {$x1+0.35}] [expr {$cy-$hy+0.25}] [expr {$x2-0.35}] [expr {$cy+$hy-0.25}]
        R m1 [expr {$x1+0.25}] [expr {$cy-$hy+0.15}] [expr {$x2-0.25}] [expr {$cy+$hy-0.15}]
    }
}

# ---------------------------------------------------------------- rppd arrays
# Geometry of the kit's rppd with w = 1, no guard ring: segment pitch 1.48, head contact
# centres l/2 + 0.24 from the centre, Metal2 pads 0.86 x 0.37 over them.
proc res {inst cx cy n l turn} {
    place $inst rppd $cx $cy $turn w 1 l $l m 1 nx $n bar 0 guard 0
}
proc segx {cx n k} { return [expr {$cx + ($k - ($n - 1) / 2.0) * 1.48}] }
proc heady {cy l side} { return [expr {$cy + $side * ($l / 2.0 + 0.24)}] }
proc resw {n} { return [expr {$n * 1.48 - 0.48 + 0.36}] }
# Via2 on every head on one side (1 top, -1 bottom) of an array
proc headvia {cx cy n l side} {
    set y [heady $cy $l $side]
    for {set k 0} {$k < $n} {incr k} {
        set x [segx $cx $n $k]
        R via2 [expr {$x-0.31}] [expr {$y-0.1}] [expr {$x+0.31}] [expr {$y+0.1}]
    }
}
# Metal2 from every head on one side of an array to y = yt
proc headm2 {cx cy n l side yt} {
    set y [heady $cy $l $side]
    for {set k 0} {$k < $n} {incr k} {
        set x [segx $cx $n $k]
        R m2 [expr {$x-0.3}] $y [expr {$x+0.3}] $yt
    }
}

# ---------------------------------------------------------------- MIM caps
# cap_cmim of side s: MIM s, Metal5 bottom plate s + 1.2, TopMetal1 top plate s - 0.4
proc cap {inst cx cy s} {
    place $inst cap_cmim $cx $cy 0 w $s l $s wmax 70 lmax 70
}

# ---------------------------------------------------------------- columns and rows
set mxM1 [ringx $M1nf $M1l]
set mxMS [ringx $MSnf $MSl]
set mxM2 [expr {[ringx $M2nf $M2l] + 0.38}]
set P [expr {max(2*$mxMS, 2*$mxM2, [resw $RDn], [resw $RS2n]) + 1.0}]
set XA [expr {1.5 * $P}]
set XB [expr {0.5 * $P}]
# bar half-width about an array centre: the widest comb that lands on it
set hb [expr {max($MSnf*[pitch $MSl], $M1nf*[pitch $M1l], $M2nf*[pitch $M2l]) / 2.0 + 0.3}]

# dummies at the row ends, just outside the a arrays
set dxM1 [expr {$XA + $mxM1 + 0.6 + [ringx $DUMnf $M1l]}]
set dxMS [expr {$XA + $mxMS + 0.6 + [ringx $DUMnf $MSl]}]
set dxM2 [expr {$XA + [ringx $M2nf $M2l] + 0.6 + [ringx $DUMnf $M2l]}]
# outer supply straps just beyond the outermost ring
set xst [expr {max($dxMS + [ringx $DUMnf $MSl], $dxM1 + [ringx $DUMnf $M1l], $XA + [resw $RDn]/2.0, $XA + [resw $RS2n]/2.0) + 0.6}]
# R1a beyond the M2 row's dummies and the straps
set xR1a [expr {max($xst + 1.6, $dxM2 + [ringx $DUMnf $M2l] + 0.38 + 2.0)}]

# y, bottom to top
set yVSS0 0.0 ; set yVSS1 2.0
set yRD [expr {$yVSS1 + 0.8 + $RDl/2.0 + 0.43}]
set ySS [heady $yRD $RDl 1]                        ;# ss bar centre, on the Rd top heads
set yVBS [expr {$ySS + 0.3 + 0.5 + 0.2}]           ;# vbs collector centre
set yMS [expr {$yVBS + 0.2 + 0.5 + [ringy $MSw] + 0.1}]
set yIN0 [expr {$yMS + [ringy $MSw] + 0.6}]        ;# pad bars: yIN0 .. yIN0 + 1.6
set yIN1 [expr {$yIN0 + 1.6}]
set yG1B [expr {$yIN1 + 1.2}]                      ;# g1 Metal2 collectors centre
set yG1A [expr {$yG1B + 0.9}]                      ;# g1a Metal4 crossing centre
set yM1 [expr {$yG1A + 0.2 + 0.6 + [ringy $M1w] + 0.1}]
set yDP0 [expr {$yM1 + [ringy $M1w] + 0.6}]        ;# drain bars: yDP0 .. yDP0 + 1.6
set yDP1 [expr {$yDP0 + 1.6}]
set yM2 [expr {$yDP1 + 0.6 + [ringy $M2w] + 0.38}]
set yR1 [expr {$yDP0 + 0.8 + $R1l/2.0 + 0.24}]     ;# R1 bottom heads on the drain bars
set yR1t [heady $yR1 $R1l 1]
set yG2A [expr {max($yM2 + [ringy $M2w] + 0.38, $yR1t + 0.45) + 0.4}]   ;# g2a Metal4 crossing
set yG2B [expr {$yG2A + 0.9}]                      ;# g2 Metal2 collectors
set yS20 [expr {$yG2B + 0.2 + 0.9}]                ;# s2 bars: yS20 .. yS20 + 0.6
set yRS [expr {$yS20 + 0.3 + $RS2l/2.0 + 0.24}]    ;# Rs2 bottom heads on the s2 bars
set yVDD0 [expr {[heady $yRS $RS2l 1] + 0.8}]
set yVDD1 [expr {$yVDD0 + 2.0}]

# ---------------------------------------------------------------- devices
# side sign: a arrays outside (L at -XA, R at +XA), b inside
foreach {n x} [list L [expr {-$XA}] R $XA] {
    mos M1a$n rfnmos $x $yM1 $M1nf $M1w $M1l 1
    mos Msa$n rfnmos $x $yMS $MSnf $MSw $MSl 1
    mos M2a$n rfpmos $x $yM2 $M2nf $M2w $M2l -1
    res Rda$n $x $yRD $RDn $RDl 0
    res Rs2a$n $x $yRS $RS2n $RS2l 0
}
foreach {n x} [list L [expr {-$XB}] R $XB] {
    mos M1b$n rfnmos $x $yM1 $M1nf $M1w $M1l 1
    mos Msb$n rfnmos $x $yMS $MSnf $MSw $MSl 1
    mos M2b$n rfpmos $x $yM2 $M2nf $M2w $M2l -1
    res Rdb$n $x $yRD $RDn $RDl 0
    res Rs2b$n $x $yRS $RS2n $RS2l 0
}
foreach {n s} {L -1 R 1} {
    mos DM1$n rfnmos [expr {$s*$dxM1}] $yM1 $DUMnf $M1w $M1l
    # the Ms dummies with the arrays' half-length Metal2 (dir 1): at w = 4.4 the generator's full
    # strips end 0.15 short of its own gate straps (M2.b)
    mos DMS$n rfnmos [expr {$s*$dxMS}] $yMS $DUMnf $MSw $MSl 1
    mos DM2$n rfpmos [expr {$s*$dxM2}] $yM2 $DUMnf $M2w $M2l
    dummy [expr {$s*$dxM1}] $yM1 $DUMnf $M1w $M1l
    dummy [expr {$s*$dxMS}] $yMS $DUMnf $MSw $MSl
    dummy [expr {$s*$dxM2}] $yM2 $DUMnf $M2w $M2l
    # R1a: one segment at each end (dp), R1b: two segments on the axis (dn)
    res R1a$n [expr {$s*$xR1a}] $yR1 1 $R1l 0
}
res R1b 0 $yR1 2 $R1l 0

# ---------------------------------------------------------------- taps and supply straps
# p+ taps between the NMOS rings of a row, n+ taps in one NWell between the PMOS rings
# (gaps left to right: outer strap | dummy | a array | b array | axis, and mirrored)
foreach {kind cy nf w l dx} [list rfnmos $yM1 $M1nf $M1w $M1l $dxM1 rfnmos $yMS $MSnf $MSw $MSl $dxMS \
                                 rfpmos $yM2 $M2nf $M2w $M2l $dxM2] {
    set rx [ringx $nf $l]; set rd [ringx $DUMnf $l]; set hy [ringy $w]
    foreach s {-1 1} {
        set gaps [list [expr {$dx+$rd}] [expr {$xst+0.15}] [expr {$XA+$rx}] [expr {$dx-$rd}] \
                       [expr {$XB+$rx}] [expr {$XA-$rx}]]
        if {$kind eq "rfpmos"} { set gaps [lrange $gaps 2 end] }
        foreach {u v} $gaps {
            if {$s > 0} { tap $kind $u $v $cy $hy } else { tap $kind [expr {-$v}] [expr {-$u}] $cy $hy }
        }
    }
    if {$kind eq "rfnmos"} { tap $kind [expr {-$XB+$rx}] [expr {$XB-$rx}] $cy $hy }
}
set rx [ringx $M2nf $M2l]; set rd [ringx $DUMnf $M2l]; set hy [ringy $M2w]
# vss: Metal1 rail and straps from the NMOS rows (at the axis, between arrays, outer ends)
R m1 [expr {-$xst-0.6}] $yVSS0 [expr {$xst+0.6}] $yVSS1
R m2 [expr {-$xst-0.6}] $yVSS0 [expr {$xst+0.6}] $yVSS1
V 1 2 [expr {-$xst-0.4}] [expr {$yVSS0+0.2}] [expr {$xst+0.4}] [expr {$yVSS1-0.2}]
foreach x [list [expr {-$xst}] [expr {-$P}] 0 $P $xst] {
    R m1 [expr {$x-0.15}] $yVSS0 [expr {$x+0.15}] [expr {$yM1 + [ringy $M1w]}]
}
# vdd: Metal1/Metal2 rail, straps from the PMOS rings between arrays and at the ends
R m1 [expr {-$xst-0.6}] $yVDD0 [expr {$xst+0.6}] $yVDD1
R m2 [expr {-$xst-0.6}] $yVDD0 [expr {$xst+0.6}] $yVDD1
V 1 2 [expr {-$xst-0.4}] [expr {$yVDD0+0.2}] [expr {$xst+0.4}] [expr {$yVDD1-0.2}]
foreach x [list [expr {-$P}] $P] {
    R m1 [expr {$x-0.15}] [expr {$yM2 - [ringy $M2w]}] [expr {$x+0.15}] $yVDD1
}
foreach s {-1 1} {
    R m1 [expr {$s*$xst-0.15}] [expr {$yM2 - $hy}] [expr {$s*$xst+0.15}] $yVDD1
    R m1 [expr {$s*($dxM2 + $rd - 0.16)}] [expr {$yM2 - 0.4}] [expr {$s*($xst+0.15)}] [expr {$yM2 + 0.4}]
}

# ---------------------------------------------------------------- Rd row: vss to ss
foreach {x} [list [expr {-$XA}] [expr {-$XB}] $XB $XA] {
    headm2 $x $yRD $RDn $RDl -1 [expr {$yVSS1 - 0.5}]
    headvia $x $yRD $RDn $RDl 1
}
foreach x [list [expr {-$XA}] [expr {-$XB}] $XB $XA] {
    set hw [expr {max([resw $RDn]/2.0 - 0.1, $hb)}]
    R m3 [expr {$x-$hw}] [expr {$ySS-0.3}] [expr {$x+$hw}] [expr {$ySS+0.3}]
}
# ssb: one bar over both inner arrays; ssa: Metal4 over the top joins the outer two
R m3 [expr {-$XB}] [expr {$ySS-0.3}] $XB [expr {$ySS+0.3}]
R m4 [expr {-$XA}] [expr {$ySS-0.3}] $XA [expr {$ySS+0.3}]
foreach x [list [expr {-$XA}] $XA] { VS 3 4 $x $ySS 0.42 }

# ---------------------------------------------------------------- Ms row: inp/inn to ss, gate vbs
foreach x [list [expr {-$XA}] [expr {-$XB}] $XB $XA] {
    comb $x $yMS $MSnf $MSw $MSl 0 [expr {$ySS - 0.3}]
    comb $x $yMS $MSnf $MSw $MSl 1 [expr {$yIN0 + 0.6}]
    gate $x $yMS $MSnf $MSw $MSl -1 [expr {$yVBS - 0.2}]
}
PORT vbs m2 [expr {-$XA-$hb}] [expr {$yVBS-0.2}] [expr {$XA+$hb}] [expr {$yVBS+0.2}]

# ---------------------------------------------------------------- pad bars: inp outside, inn inside
foreach x [list [expr {-$XA}] $XA] {
    R m3 [expr {$x-$hb}] $yIN0 [expr {$x+$hb}] $yIN1
    VS 3 4 $x [expr {$yIN0+0.3}] 0.42
}
R m3 [expr {-$XB-$hb}] $yIN0 [expr {$XB+$hb}] $yIN1
# inp: Metal4 over the lower half, on to the right cap column; inn: Metal4 over the upper half,
# from the inner bar on to the left cap column (both set below, once the columns are known)

# ---------------------------------------------------------------- M1 row: dp/dn to inp/inn, gates g1
foreach x [list [expr {-$XA}] [expr {-$XB}] $XB $XA] {
    comb $x $yM1 $M1nf $M1w $M1l 1 [expr {$yDP0 + 1.0}]
    comb $x $yM1 $M1nf $M1w $M1l 0 [expr {$yIN1 - 0.6}]
}
# gates: a and b arrays down to their Metal2 collectors at yG1B; the right a array joins the left
# one on Metal4 at yG1A, through stacks beside the arrays (clear of the source combs)
set xj [expr {$XA - $hb - 0.6}]
foreach x [list [expr {-$XA}] [expr {-$XB}] $XB] { gate $x $yM1 $M1nf $M1w $M1l -1 [expr {$yG1B - 0.2}] }
gate $XA $yM1 $M1nf $M1w $M1l -1 [expr {$yG1A - 0.2}]
foreach s {-1 1} {
    R m2 [expr {$s*$xj}] [expr {$yG1A-0.2}] [expr {$s*$XA}] [expr {$yG1A+0.2}]
    VS 2 4 [expr {$s*$xj}] $yG1A
}
R m4 [expr {-$xj}] [expr {$yG1A-0.2}] $xj [expr {$yG1A+0.2}]

# ---------------------------------------------------------------- drain bars: dp outside, dn inside
foreach x [list [expr {-$XA}] $XA] {
    R m3 [expr {$x-$hb}] $yDP0 [expr {$x+$hb}] $yDP1
    VS 3 4 $x [expr {$yDP0+0.3}] 0.42
}
R m3 [expr {-$XB-$hb}] $yDP0 [expr {$XB+$hb}] $yDP1
R m4 [expr {-$XA}] $yDP0 $XA [expr {$yDP0+0.6}]
# dp bars reach out to R1a at the ends
R m3 [expr {-$xR1a-0.5}] $yDP0 [expr {-$XA+$hb}] $yDP1
R m3 [expr {$XA-$hb}] $yDP0 [expr {$xR1a+0.5}] $yDP1
headvia [expr {-$xR1a}] $yR1 1 $R1l -1
headvia $xR1a $yR1 1 $R1l -1
headvia 0 $yR1 2 $R1l -1
PORT dp m3 [expr {-$XA-$hb}] $yDP0 [expr {-$XA+$hb}] $yDP1
PORT dn m3 [expr {-$XB-$hb}] $yDP0 [expr {$XB+$hb}] $yDP1

# ---------------------------------------------------------------- M2 row: dp/dn to s2, gates g2
foreach x [list [expr {-$XA}] [expr {-$XB}] $XB $XA] {
    comb $x $yM2 $M2nf $M2w $M2l 1 [expr {$yDP1 - 0.6}]
    comb $x $yM2 $M2nf $M2w $M2l 0 [expr {$yS20 + 0.6}]
}
foreach x [list [expr {-$XA}] [expr {-$XB}] $XB] { gate $x $yM2 $M2nf $M2w $M2l 1 [expr {$yG2B + 0.2}] }
gate $XA $yM2 $M2nf $M2w $M2l 1 [expr {$yG2A + 0.2}]
foreach s {-1 1} {
    R m2 [expr {$s*$xj}] [expr {$yG2A-0.2}] [expr {$s*$XA}] [expr {$yG2A+0.2}]
    VS 2 4 [expr {$s*$xj}] $yG2A
}
R m4 [expr {-$xj}] [expr {$yG2A-0.2}] $xj [expr {$yG2A+0.2}]
# R1 top heads to vdd: R1a on the end dummies' Metal1, R1b on the inner PMOS rings
foreach s {-1 1} {
    set y [heady $yR1 $R1l 1]
    R m1 [expr {$s*$xR1a - 0.48}] [expr {$y-0.145}] [expr {$s*($dxM2 + $rd - 0.3)}] [expr {$y+0.145}]
    R m1 [expr {$s*($dxM2 + $rd - 0.3)}] [expr {$yM2}] [expr {$s*($dxM2 + $rd)}] [expr {$y+0.145}]
    set xr [expr {$s*($XB - $rx)}]
    R m1 [expr {$s*1.22}] [expr {$y-0.145}] $xr [expr {$y+0.145}]
    R m1 [expr {$xr - $s*0.3}] [expr {$yM2 + $hy - 0.16}] $xr [expr {$y+0.145}]
}

# ---------------------------------------------------------------- s2 bars and Rs2 row to vdd
foreach {x} [list [expr {-$XA}] [expr {-$XB}] $XB $XA] {
    set hw [expr {max([resw $RS2n]/2.0 - 0.1, $hb)}]
    R m3 [expr {$x-$hw}] $yS20 [expr {$x+$hw}] [expr {$yS20+0.6}]
    headvia $x $yRS $RS2n $RS2l -1
    headm2 $x $yRS $RS2n $RS2l 1 [expr {$yVDD0 + 0.5}]
}
R m3 [expr {-$XB}] $yS20 $XB [expr {$yS20+0.6}]
R m4 [expr {-$XA}] $yS20 $XA [expr {$yS20+0.6}]
foreach x [list [expr {-$XA}] $XA] { VS 3 4 $x [expr {$yS20+0.3}] 0.42 }
PORT vdd m2 [expr {-$xst-0.6}] $yVDD0 [expr {$xst+0.6}] $yVDD1
PORT vss m2 [expr {-$xst-0.6}] $yVSS0 [expr {$xst+0.6}] $yVSS1

# ---------------------------------------------------------------- neutralising caps Cx, Cn, Cn2
# All on Metal5/TopMetal1 over the two rows' gaps, mirrored about the axis (side a's cap on one
# side, side b's on the other), each top plate (PLUS) strapped on TopMetal1 to its landing.
# Cx (drain to own pad) in the M1 row's outer gaps: Cxb (dn over inn) at -P, Cxa (dp over inp)
# at +P; bottom plates down to the pad lines on Metal4, top plates up to landings at +-xCX on
# the drain bars (dn's bar ends at XB + hb, so both land just inside it).
set yCX [expr {$yM1 - 0.3}]
set hx [expr {$CXs/2.0}]
set xCX [expr {$XB + $hb - 0.55}]
foreach {inst s} {Cxb -1 Cxa 1} {
    set x [expr {$s*$P}]
    cap $inst $x $yCX $CXs
    # bottom plate (Metal5) down to its pad line's Metal4: inp the lower half, inn the upper
    set yv [expr {$s > 0 ? $yIN0 + 0.3 : $yIN1 - 0.3}]
    R m5 [expr {$x-0.5}] [expr {$yv-0.31}] [expr {$x+0.5}] [expr {$yCX-$hx}]
    VS 4 5 $x $yv 0.42
    # top plate (TopMetal1) up and in to a landing over the drain bars: dp on its Metal4 line
    # (lower half), dn on a Metal4 island over its bar's upper part
    set yl [expr {$s > 0 ? $yDP0 + 0.3 : $yDP1 - 0.35}]
    set xl2 [expr {$s*$xCX}]
    R m6 [expr {$x-0.82}] $yCX [expr {$x+0.82}] [expr {$yl+0.82}]
    R m6 $x [expr {$yl-0.82}] $xl2 [expr {$yl+0.82}]
    if {$s < 0} { VS 3 4 $xl2 $yl 0.42 }
    VS 4 6 $xl2 $yl
}
# Cn (Miller neutralisation of M1, gate to the opposite drain) in the M1 row's middle gap, and
# Cn2 (of M2) above it in the M2 row's middle gap, over R1b: Cna and Cn2a (onto dn) left of the
# axis, Cnb and Cn2b (onto dp) right of it. The gates' lines cross the axis just below (g1a
# Metal4 at yG1A, g1b Metal2 at yG1B) and just above (g2a Metal4 at yG2A, g2b Metal2 at yG2B)
# the drain bars, which lie between the two caps of a side: each side's two bottom plates and
# its drain landing form one Metal5 column, and each top plate drops straight onto its gate.
set xCN [expr {$CNs/2.0 + 1.0}]
set yCN $yCX
set yCN2 [expr {$yG2A - 0.36 - 0.35 - $CN2s/2.0 - 0.6}]
foreach {a s} {a -1 b 1} {
    set x [expr {$s*$xCN}]
    cap Cn$a $x $yCN $CNs
    cap Cn2$a $x $yCN2 $CN2s
    # Metal5 column from Cn's bottom plate to Cn2's, through the drain landing
    R m5 [expr {$x-0.5}] $yCN [expr {$x+0.5}] $yCN2
    if {$s < 0} {
        # dn: Metal4 island over the bar's upper part
        VS 3 4 $x [expr {$yDP1 - 0.35}] 0.42
        VS 4 5 $x [expr {$yDP1 - 0.35}]
    } else {
        # dp: its Metal4 line over the bars' lower part
        VS 4 5 $x [expr {$yDP0 + 0.3}]
    }
    # top plates: Cna onto g1a's Metal4, Cnb onto g1b's Metal2; Cn2a onto g2a's Metal4, Cn2b
    # onto g2b's Metal2
    set yg1 [expr {$s < 0 ? $yG1A : $yG1B}]
    set yg2 [expr {$s < 0 ? $yG2A : $yG2B}]
    set lo [expr {$s < 0 ? 4 : 2}]
    R m6 [expr {$x-0.82}] [expr {$yg1-0.82}] [expr {$x+0.82}] $yCN
    VS $lo 6 $x $yg1
    R m6 [expr {$x-0.82}] $yCN2 [expr {$x+0.82}] [expr {$yg2+0.82}]
    VS $lo 6 $x $yg2
}

# ---------------------------------------------------------------- cap columns
set xcol [expr {$xR1a + 2.5}]                    ;# inner edge of the bottom plates
set hCC [expr {$CCs/2.0 + 0.6}]
set hCA [expr {$CACs/2.0 + 0.6}]
set yCA [expr {$yG2B - 1.5 + $hCA}]              ;# Cac covers the g2 landing
set yCC [expr {$yCA - $hCA - 1.2 - $hCC}]        ;# Cc just below it
set xl [expr {$xcol - 1.5}]                      ;# landings between the columns and the rows
foreach {s a} {-1 a 1 b} {
    set xc [expr {$s*($xcol + $hCC)}]
    set xa [expr {$s*($xcol + $hCA)}]
    cap Cc$a $xc $yCC $CCs
    cap Cac$a $xa $yCA $CACs
    # bottom plates of one column joined on Metal5 (both on the opposite pad)
    R m5 [expr {$s*($xcol+1.0)}] [expr {$yCC}] [expr {$s*($xcol+3.0)}] [expr {$yCA}]
    # top plates out on TopMetal1 to their landings, down to the gate collectors' Metal2
    R m6 [expr {$s*($xcol + 2.0)}] [expr {$yG1B-0.82}] [expr {$s*$xl}] [expr {$yG1B+0.82}]
    VS 2 6 [expr {$s*$xl}] $yG1B
    R m6 [expr {$s*($xcol + 2.0)}] [expr {$yG2B-0.82}] [expr {$s*$xl}] [expr {$yG2B+0.82}]
    VS 2 6 [expr {$s*$xl}] $yG2B
    # bottom plate tab to the pad line on Metal4
    set yp [expr {$s < 0 ? $yIN1 - 0.3 : $yIN0 + 0.3}]
    R m5 [expr {$s*($xcol - 0.9)}] [expr {$yp-0.31}] [expr {$s*($xcol+1.0)}] [expr {$yp+0.31}]
    VS 4 5 [expr {$s*($xcol - 0.6)}] $yp
}
# gate collectors on Metal2: g1a from the left a array, g1b over the inner arrays to the right
R m2 [expr {-$xl}] [expr {$yG1B-0.2}] [expr {-$XA}] [expr {$yG1B+0.2}]
R m2 [expr {-$XB}] [expr {$yG1B-0.2}] $xl [expr {$yG1B+0.2}]
R m2 [expr {-$xl}] [expr {$yG2B-0.2}] [expr {-$XA}] [expr {$yG2B+0.2}]
R m2 [expr {-$XB}] [expr {$yG2B-0.2}] $xl [expr {$yG2B+0.2}]
# pad lines on Metal4: inp (lower half) to the right column, inn (upper half) to the left
R m4 [expr {-$XA}] $yIN0 [expr {$xcol-0.3}] [expr {$yIN0+0.6}]
R m4 [expr {-$xcol+0.3}] [expr {$yIN1-0.6}] [expr {$XB}] $yIN1
VS 3 4 $XB [expr {$yIN1-0.3}] 0.42
PORT inp m3 [expr {-$XA-$hb}] $yIN0 [expr {-$XA+$hb}] $yIN1
PORT inn m3 [expr {-$XB-$hb}] $yIN0 [expr {$XB+$hb}] $yIN1

# ---------------------------------------------------------------- Rg and R2 rows
# Rg: horizontal, g1 end under the cap column (up to Cc's top plate), vg ends at the axis.
# R2: the same along the top, g2 end up from Cac's top plate, vbp ends at the axis.
set yRG [expr {min($yVSS0, $yCC - $hCC) - 1.8}]
set yR2 [expr {max($yVDD1, $yCA + $hCA) + 1.8}]
foreach {s a} {-1 a 1 b} {
    set xg [expr {$s*(0.6 + $RGl/2.0 + 0.43)}]
    res Rg$a $xg $yRG 1 $RGl 1
    set xr [expr {$s*(0.6 + $R2l/2.0 + 0.43)}]
    res R2$a $xr $yR2 1 $R2l 1
    # outer heads: Metal2 pad, stack up to TopMetal1 under/over the cap plates
    set xo [expr {$xg + $s*($RGl/2.0 + 0.24)}]
    VS 2 6 $xo $yRG
    R m6 [expr {$xo-0.82}] $yRG [expr {$xo+0.82}] [expr {$yCC - $hCC + 2.0}]
    set xo [expr {$xr + $s*($R2l/2.0 + 0.24)}]
    VS 2 6 $xo $yR2
    R m6 [expr {$xo-0.82}] [expr {$yCA + $hCA - 2.0}] [expr {$xo+0.82}] $yR2
}
# inner heads joined across the axis: the ports vg and vbp
set xi [expr {0.6 + 0.24 + 0.2}]
PORT vg m2 [expr {-$xi}] [expr {$yRG-0.3}] $xi [expr {$yRG+0.3}]
PORT vbp m2 [expr {-$xi}] [expr {$yR2-0.3}] $xi [expr {$yR2+0.3}]

# ---------------------------------------------------------------- write
select top cell
puts "CORE_BBOX [box values]"
save core
gds write core_magic.gds
quit -noprompt
