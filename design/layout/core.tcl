# core.tcl: Magic script that draws the cell `core` (pair and boost, build/netlist/core.spice)
# from the kit's device generators. Run by `make layout` in build/layout:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc core.tcl
# It writes core.mag and core_magic.gds there; design/layout/extblock.py then adds EXTBlock over
# the rppd resistors (Magic writes none) and gives build/layout/core.gds.
#
# Floorplan, one vertical symmetry axis at x = 0, bottom to top:
#   two Rg rows (each Rg two horizontal rppd halves in series, vg at the axis) / vss rail / Rd row /
#   ss bars / Ms row / pad bars (inp inn) / g1 collectors / M1 row / drain bars (dp dn) / M2 row
#   with R1 / g2 collectors / s2 bars / Rs2 row / vdd rail / two R2 rows (vbp at the axis).
# Every matched pair is split into PREarr arrays a side (the size table), each with its own gate
# ring and gate contact, placed a b b a a b b a ... from the row end to the axis and mirrored
# about it, so both sides share one centroid on the axis (two a side: A B B A); a two-finger dummy
# at each row end, p+ taps between all NMOS rings, n+ taps between the PMOS rings but at the axis
# (R1b). The Ms, M1 and Rd rows share one pitch, the M2 and Rs2 rows another. Each bar (ss, pad,
# drain, s2) is Metal3 pieces, one per run of one side's arrays, joined by Metal4 lines that reach
# only as far as the pieces they join: side a over the bar's lower part, side b over its upper part.
# Cc and Cac stand in two cap columns, side a left and side b right, mirrored. The small caps sit
# over the rows' gaps, side a's and side b's mirrored: Cx in the M1 row's outermost gaps; Cn (M1's
# Miller neutralisation) in the first gap out from the axis that is clear of both the M1 and the
# M2 combs, and Cn2 (M2's) above it, where both gate lines and both drain lines cross, so each
# cross wire is one via stack.
# Layers: M1 rings, taps and supply straps; M2 gates and resistor heads; M3 drain and source
# combs and their bars; M4 the lines that join a bar's pieces; M5/TopMetal1 the MIM caps.

# ---------------------------------------------------------------- sizes (one line each)
# The schematic's sizes (design/xschem/pair.sch, boost.sch); lengths and widths in um.
# RF MOS: each side is PREarr arrays (an even number) of PREnf fingers (schematic m = PREarr x
# PREnf, ng = 1), finger w x l. Each array is one kit instance with its own gate resistance.
# An odd PREnf ends each array in one drain strip beside its gate ring: with M1 as 4 x 3 the
# extraction reads 7.1 fF from dp to g1a, against 2.2 fF as 2 x 6 (2026-12-23).
set M1nf 4  ; set M1arr 4 ; set M1w 4.5 ; set M1l 0.13    ;# M1a/M1b, CG input pair (rfnmos), 16 fingers a side
set MSnf 5  ; set MSarr 4 ; set MSw 4.4 ; set MSl 0.50    ;# Msa/Msb, core sinks on vbs (rfnmos), 20 a side
set M2nf 11 ; set M2arr 2 ; set M2w 2.0 ; set M2l 0.13    ;# M2a/M2b, PMOS boost (rfpmos), 22 a side (22 does not split in 4)
set DUMnf 2                                 ;# fingers of each row-end dummy
# rppd, all 1 um wide, bar 0: segments in parallel per array, length
set RDn 5   ; set RDl 1.4                   ;# Rda/Rdb, sink degeneration: RDn segments under each sink array (m = MSarr RDn)
set RS2n 11 ; set RS2l 15.0                 ;# Rs2a/Rs2b, boost degeneration: RS2n under each M2 array (m = M2arr RS2n)
set R1l 4.72                                ;# R1a/R1b, loads, m = 2 (R1a: one segment at each row end, R1b: two on the axis)
set RGl 115.6                               ;# Rga/Rgb, M1 gate bias from vg, drawn as two RGl/2 halves in series
set R2l 115.6                               ;# R2a/R2b, M2 gate bias from vbp, drawn as two R2l/2 halves in series
# cap_cmim, square, side
set CCs 40.0                                ;# Cca/Ccb, cross-coupling to M1's gates
set CACs 25.8                               ;# Caca/Cacb, AC coupling to M2's gates
set CXs 2.6                                 ;# Cxa/Cxb, neutralising, drain to own pad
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

# ---------------------------------------------------------------- rows, bars and pieces
# The arrays of a row of n arrays a side (n even) at pitch q, left to right, as {side x} pairs:
# from the row end to the axis a b b a a b b a ..., the right half the mirror image of the left,
# so each side's arrays sit symmetrically about the axis (common centroid on it).
proc slots {what n q} {
    if {$n < 2 || $n % 2} { error "$what: $n arrays a side; the interleave about the axis needs an even number" }
    set left {}
    for {set i 0} {$i < $n} {incr i} {
        set s [expr {($i % 4 == 0 || $i % 4 == 3) ? "a" : "b"}]
        lappend left [list $s [expr {-($n - $i - 0.5) * $q}]]
    }
    set out $left
    foreach e [lreverse $left] { lappend out [list [lindex $e 0] [expr {-[lindex $e 1]}]] }
    return $out
}
# index and centre of each array of one side of a row, left to right: {0 x0 1 x1 ...}
proc side {row s} {
    set out {}; set k 0
    foreach e $row { lassign $e t x; if {$t eq $s} { lappend out $k $x; incr k } }
    return $out
}
proc xs {row s} { set out {}; foreach {k x} [side $row $s] { lappend out $x }; return $out }
proc allx {row} { set out {}; foreach e $row { lappend out [lindex $e 1] }; return [lsort -real $out] }
# one piece {side x1 x2} for each array of a row, half-width h about its centre
proc spans {row h} {
    set out {}
    foreach e $row { lassign $e s x; lappend out [list $s [expr {$x-$h}] [expr {$x+$h}]] }
    return $out
}
# a bar's Metal3 pieces from spans {side x1 x2}: neighbours of one side with no piece of the other
# side between them are merged; pieces of the two sides closer than 0.3 um stop the script
proc pieces {what segs} {
    set out {}
    foreach p [lsort -real -index 1 $segs] {
        lassign $p s x1 x2
        if {[llength $out]} {
            lassign [lindex $out end] t u1 u2
            if {$t eq $s} { lset out end [list $s $u1 [expr {max($u2, $x2)}]]; continue }
            if {$x1 < $u2 + 0.3} { error "$what: the $t piece ends at $u2 um and the $s piece starts at $x1 um" }
        }
        lappend out $p
    }
    return $out
}
# the via from a piece up to its side's Metal4 line: at the axis if the piece spans it, else at
# the piece's end toward the axis, so the lines of the two sides run side by side no further than
# the pieces that they join
proc viax {x1 x2} {
    if {$x1 <= 0 && $x2 >= 0} { return 0.0 }
    return [expr {$x1 > 0 ? $x1 + 0.45 : $x2 - 0.45}]
}
# a landing of side s wanted at x on a bar: {x 3} on a Metal3 piece of that side under x, or the
# nearest point of one within reach; {x 4} on the side's Metal4 line (add x to its ext) otherwise
proc land {pcs s x reach} {
    set best {}; set bd 1e9
    foreach p $pcs {
        lassign $p t x1 x2
        if {$t ne $s || $x2 - $x1 < 1.0} continue
        set u [expr {min(max($x, $x1 + 0.5), $x2 - 0.5)}]
        if {abs($u - $x) < $bd} { set bd [expr {abs($u - $x)}]; set best $u }
    }
    if {$best ne "" && $bd <= $reach} { return [list $best 3] }
    return [list $x 4]
}
# draw a bar from y0 to y1: its Metal3 pieces and, for each side with more than one piece or with
# points to reach (ext: side x side x ...), a Metal4 line through a via on each of its pieces, side
# a over the lower 0.6 um and side b over the upper 0.6 um (a 0.6 um bar holds one line only)
proc bars {what pcs y0 y1 {ext {}}} {
    foreach p $pcs { lassign $p s x1 x2; R m3 $x1 $y0 $x2 $y1 }
    set lines 0
    foreach s {a b} {
        set at {}; set reach {}
        foreach p $pcs { lassign $p t x1 x2; if {$t eq $s} { lappend at [viax $x1 $x2] } }
        foreach {t x} $ext { if {$t eq $s} { lappend reach $x } }
        if {[llength $at] < 2 && ![llength $reach]} { continue }
        if {![llength $at]} { error "$what: side $s has no piece to join" }
        incr lines
        if {$y1 - $y0 < 1.5 && $lines > 1} { error "$what: both sides need a Metal4 line on a bar [expr {$y1-$y0}] um high" }
        set ya [expr {$y1 - $y0 < 1.5 ? $y0 : ($s eq "a" ? $y0 : $y1 - 0.6)}]
        set all [concat $at $reach]
        R m4 [tcl::mathfunc::min {*}$all] $ya [tcl::mathfunc::max {*}$all] [expr {$ya + 0.6}]
        foreach x $at { VS 3 4 $x [expr {$ya + 0.3}] 0.42 }
    }
}
# smallest distance from x to any of the centres cs
proc dist {x cs} {
    set d 1e9
    foreach c $cs { set d [expr {min($d, abs($x - $c))}] }
    return $d
}
# the gates of one row: every a array to a Metal4 line through a stack in the gap on its axis side
# (at ya); the leftmost a array on down (or up) to its collector at yb, with every b array; the
# Metal2 collectors run from the left cap column's landing (-xl) to the leftmost a array (side a)
# and from the leftmost b array to the right column's landing (xl). dir -1: gates out below.
proc gates {row cy nf w l dir ya yb hb xl} {
    set la [tcl::mathfunc::min {*}[xs $row a]]
    set lb [tcl::mathfunc::min {*}[xs $row b]]
    if {$lb < $la} { error "the row end is a b array: its gate line would cross side a's" }
    set js {}
    foreach x [xs $row a] {
        set xj [expr {$x - ($x > 0 ? 1 : -1) * ($hb + 0.6)}]
        lappend js $xj
        gate $x $cy $nf $w $l $dir [expr {($x == $la ? $yb : $ya) + $dir * 0.2}]
        R m2 $xj [expr {$ya-0.2}] $x [expr {$ya+0.2}]
        VS 2 4 $xj $ya
    }
    R m4 [tcl::mathfunc::min {*}$js] [expr {$ya-0.2}] [tcl::mathfunc::max {*}$js] [expr {$ya+0.2}]
    foreach x [xs $row b] { gate $x $cy $nf $w $l $dir [expr {$yb + $dir * 0.2}] }
    R m2 [expr {-$xl}] [expr {$yb-0.2}] $la [expr {$yb+0.2}]
    R m2 $lb [expr {$yb-0.2}] $xl [expr {$yb+0.2}]
}
# taps in every gap between neighbouring rings of a row (rings: {x1 x2} ...); skip: gaps to leave
# open, each given by a point inside it
proc taps {kind cy hy rings {skip {}}} {
    set rings [lsort -real -index 0 $rings]
    for {set i 1} {$i < [llength $rings]} {incr i} {
        set u [lindex $rings $i-1 1]; set v [lindex $rings $i 0]
        set open 0
        foreach x $skip { if {$x > $u && $x < $v} { set open 1 } }
        if {!$open} { tap $kind $u $v $cy $hy }
    }
}

# ---------------------------------------------------------------- columns and rows
set mxM1 [ringx $M1nf $M1l]
set mxMS [ringx $MSnf $MSl]
set mxM2 [expr {[ringx $M2nf $M2l] + 0.38}]
# the pitch of the Ms, M1 and Rd rows: the widest ring with a tap beside it, or an Rd array
set Q [expr {max(2*$mxMS + 1.4, 2*$mxM1 + 1.4, [resw $RDn] + 0.4)}]
# the pitch of the M2 and Rs2 rows
set P [expr {max(2*$mxM2, [resw $RS2n]) + 1.0}]
set rowMS [slots Ms $MSarr $Q]
set rowM1 [slots M1 $M1arr $Q]
set rowM2 [slots M2 $M2arr $P]
# a bar's half-width about an array centre: the array's comb and 0.3 more
proc combh {nf l} { return [expr {$nf * [pitch $l] / 2.0 + 0.3}] }
set hbMS [combh $MSnf $MSl] ; set hbM1 [combh $M1nf $M1l] ; set hbM2 [combh $M2nf $M2l]
# M1's drain pieces: an even-fingered array has its drains on the inner strips only, nf/2 - 1
# pitches either side of its centre, so its piece covers those strips and 0.3 more (with the
# whole comb's width the dp and dn pieces came 1 um closer: dp-dn 6.7 against 6.3 fF)
set hdM1 [expr {$M1nf % 2 ? $hbM1 : ($M1nf / 2.0 - 1) * [pitch $M1l] + 0.1 + 0.3}]
# the centres right of the axis, inward out, and the gaps between them
proc right {row} { set out {}; foreach x [allx $row] { if {$x > 0} { lappend out $x } }; return $out }
proc gapc {row} {
    set r [right $row]; set out {}
    for {set i 1} {$i < [llength $r]} {incr i} { lappend out [expr {([lindex $r $i-1] + [lindex $r $i]) / 2.0}] }
    return $out
}
set oMS [lindex [right $rowMS] end]
set oM1 [lindex [right $rowM1] end]
set oM2 [lindex [right $rowM2] end]

# dummies at the row ends, just outside the outermost arrays
set dxM1 [expr {$oM1 + $mxM1 + 0.6 + [ringx $DUMnf $M1l]}]
set dxMS [expr {$oMS + $mxMS + 0.6 + [ringx $DUMnf $MSl]}]
set dxM2 [expr {$oM2 + [ringx $M2nf $M2l] + 0.6 + [ringx $DUMnf $M2l]}]
# outer supply straps just beyond the outermost ring or resistor
set xst [expr {max($dxMS + [ringx $DUMnf $MSl], $dxM1 + [ringx $DUMnf $M1l], $dxM2 + [ringx $DUMnf $M2l] + 0.38, \
                   $oMS + [resw $RDn]/2.0, $oM2 + [resw $RS2n]/2.0) + 0.6}]
# R1a beyond the M2 row's dummies and the straps
set xR1a [expr {max($xst + 1.6, $dxM2 + [ringx $DUMnf $M2l] + 0.38 + 2.0)}]
# cap columns: inner edge of the bottom plates, and the gate landings between them and the rows
set xcol [expr {$xR1a + 2.5}]
set xl [expr {$xcol - 1.5}]

# Cx in the M1 row's outermost gaps; Cn (and Cn2 above it) in the first gap out from the axis
# whose via stacks (at the g1 and g2 Metal2 collectors) clear both rows' combs, with the axis gap
# first (there both Cn sit off its centre, 0.4 from the axis)
set xsM1 [allx $rowM1] ; set xsM2 [allx $rowM2]
set xCX [lindex [gapc $rowM1] end]
set xCN {}
foreach x [lsort -real [concat [expr {$CNs/2.0 + 1.0}] [lrange [gapc $rowM1] 0 end-1]]] {
    if {[dist $x $xsM1] < $M1nf * [pitch $M1l] / 2.0 + 0.1 + 0.61} continue
    if {[dist $x $xsM2] < $M2nf * [pitch $M2l] / 2.0 + 0.1 + 0.61} continue
    if {$x - $CNs/2.0 - 0.6 < 0.4} continue
    if {abs($x - $xCX) < ($CNs + $CXs)/2.0 + 2.2} continue
    set xCN $x
    break
}
if {$xCN eq ""} { error "no gap of the M1 row has room for Cn clear of the M1 and M2 combs" }

# y, bottom to top
set yVSS0 0.0 ; set yVSS1 2.0
set yRD [expr {$yVSS1 + 0.8 + $RDl/2.0 + 0.43}]
set ySS0 [expr {[heady $yRD $RDl 1] - 0.8}]        ;# ss bars: ySS0 .. ySS0 + 1.6, over the Rd top heads
set ySS1 [expr {$ySS0 + 1.6}]
set yVBS [expr {$ySS1 + 0.5 + 0.2}]                ;# vbs collector centre
set yMS [expr {$yVBS + 0.2 + 0.5 + [ringy $MSw] + 0.1}]
set yIN0 [expr {$yMS + [ringy $MSw] + 0.6}]        ;# pad bars: yIN0 .. yIN0 + 1.6
set yIN1 [expr {$yIN0 + 1.6}]
set yG1B [expr {$yIN1 + 1.2}]                      ;# g1 Metal2 collectors centre
set yG1A [expr {$yG1B + 0.9}]                      ;# g1a Metal4 line centre
set yM1 [expr {$yG1A + 0.2 + 0.6 + [ringy $M1w] + 0.1}]
set yCX [expr {$yM1 - 0.3}]                        ;# Cx centres
# Cn at Cx's height, or higher where the row is short: its bottom plate (Metal5, s + 1.2) keeps
# 0.25 above the Metal5 of Cna's own top-plate stack down onto g1a's line (with M1 at 4.5u fingers
# the plate at Cx's height met that stack and shorted g1a to dn)
set yCN [expr {max($yCX, $yG1A + 0.36 + 0.25 + ($CNs + 1.2)/2.0)}]
# drain bars: yDP0 .. yDP0 + 1.6, 0.6 over the M1 ring and 0.5 clear of Cn's bottom plate (a
# raised plate 0.1 under the bars put dp-dn at 6.7 fF, against 6.6 fF with 0.6 between)
set yDP0 [expr {max($yM1 + [ringy $M1w] + 0.6, $yCN + ($CNs + 1.2)/2.0 + 0.5)}]
set yDP1 [expr {$yDP0 + 1.6}]
set yM2 [expr {$yDP1 + 0.6 + [ringy $M2w] + 0.38}]
set yR1 [expr {$yDP0 + 0.8 + $R1l/2.0 + 0.24}]     ;# R1 bottom heads on the drain bars
set yR1t [heady $yR1 $R1l 1]
set yG2A [expr {max($yM2 + [ringy $M2w] + 0.38, $yR1t + 0.45) + 0.4}]   ;# g2a Metal4 line
set yG2B [expr {$yG2A + 0.9}]                      ;# g2 Metal2 collectors
set yS20 [expr {$yG2B + 0.2 + 0.9}]                ;# s2 bars: yS20 .. yS20 + 0.6
set yRS [expr {$yS20 + 0.3 + $RS2l/2.0 + 0.24}]    ;# Rs2 bottom heads on the s2 bars
set yVDD0 [expr {[heady $yRS $RS2l 1] + 0.8}]
set yVDD1 [expr {$yVDD0 + 2.0}]

# ---------------------------------------------------------------- devices
# one array a slot; Rd under each sink array, Rs2 over each M2 array
foreach {k x} [side $rowM1 a] {
    mos M1a$k rfnmos $x $yM1 $M1nf $M1w $M1l 1
}
foreach {k x} [side $rowM1 b] {
    mos M1b$k rfnmos $x $yM1 $M1nf $M1w $M1l 1
}
foreach {k x} [side $rowMS a] {
    mos Msa$k rfnmos $x $yMS $MSnf $MSw $MSl 1
    res Rda$k $x $yRD $RDn $RDl 0
}
foreach {k x} [side $rowMS b] {
    mos Msb$k rfnmos $x $yMS $MSnf $MSw $MSl 1
    res Rdb$k $x $yRD $RDn $RDl 0
}
foreach {k x} [side $rowM2 a] {
    mos M2a$k rfpmos $x $yM2 $M2nf $M2w $M2l -1
    res Rs2a$k $x $yRS $RS2n $RS2l 0
}
foreach {k x} [side $rowM2 b] {
    mos M2b$k rfpmos $x $yM2 $M2nf $M2w $M2l -1
    res Rs2b$k $x $yRS $RS2n $RS2l 0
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
# p+ taps in every gap between the NMOS rings of a row and out to the outer straps; n+ taps in
# NWell between the PMOS rings, but for the axis gap (R1b) and the straps
foreach {kind cy nf w l dx row} [list rfnmos $yM1 $M1nf $M1w $M1l $dxM1 $rowM1 rfnmos $yMS $MSnf $MSw $MSl $dxMS $rowMS \
                                     rfpmos $yM2 $M2nf $M2w $M2l $dxM2 $rowM2] {
    set rx [ringx $nf $l]; set rd [ringx $DUMnf $l]; set hy [ringy $w]
    set rings [list [list [expr {-$dx-$rd}] [expr {-$dx+$rd}]] [list [expr {$dx-$rd}] [expr {$dx+$rd}]]]
    foreach x [allx $row] { lappend rings [list [expr {$x-$rx}] [expr {$x+$rx}]] }
    if {$kind eq "rfnmos"} {
        lappend rings [list [expr {-$xst-0.15}] [expr {-$xst-0.15}]] [list [expr {$xst+0.15}] [expr {$xst+0.15}]]
        taps $kind $cy $hy $rings
    } else {
        taps $kind $cy $hy $rings [list 0.0]
    }
}
set rx [ringx $M2nf $M2l]; set rd [ringx $DUMnf $M2l]; set hy [ringy $M2w]
# vss: Metal1 rail and straps up from it through the gaps of the Rd, Ms and M1 rows (at the axis,
# between arrays, outer ends)
R m1 [expr {-$xst-0.6}] $yVSS0 [expr {$xst+0.6}] $yVSS1
R m2 [expr {-$xst-0.6}] $yVSS0 [expr {$xst+0.6}] $yVSS1
V 1 2 [expr {-$xst-0.4}] [expr {$yVSS0+0.2}] [expr {$xst+0.4}] [expr {$yVSS1-0.2}]
set vss [list 0.0 $xst]
foreach x [gapc $rowMS] {
    if {[dist $x [allx $rowM1]] < $mxM1 + 0.4 || [dist $x [allx $rowMS]] < [resw $RDn]/2.0 + 0.08} {
        error "the vss strap at $x um would cross an M1 ring or an Rd head"
    }
    lappend vss $x
}
foreach x $vss {
    foreach s {-1 1} {
        if {$x == 0 && $s < 0} continue
        R m1 [expr {$s*$x-0.15}] $yVSS0 [expr {$s*$x+0.15}] [expr {$yM1 + [ringy $M1w]}]
    }
}
# vdd: Metal1/Metal2 rail, straps from the PMOS rings between arrays and at the ends
R m1 [expr {-$xst-0.6}] $yVDD0 [expr {$xst+0.6}] $yVDD1
R m2 [expr {-$xst-0.6}] $yVDD0 [expr {$xst+0.6}] $yVDD1
V 1 2 [expr {-$xst-0.4}] [expr {$yVDD0+0.2}] [expr {$xst+0.4}] [expr {$yVDD1-0.2}]
foreach x [gapc $rowM2] {
    if {[dist $x [allx $rowM2]] < [resw $RS2n]/2.0 + 0.08} { error "the vdd strap at $x um would cross an Rs2 head" }
    foreach s {-1 1} {
        R m1 [expr {$s*$x-0.15}] [expr {$yM2 - $hy}] [expr {$s*$x+0.15}] $yVDD1
    }
}
foreach s {-1 1} {
    R m1 [expr {$s*$xst-0.15}] [expr {$yM2 - $hy}] [expr {$s*$xst+0.15}] $yVDD1
    R m1 [expr {$s*($dxM2 + $rd - 0.16)}] [expr {$yM2 - 0.4}] [expr {$s*($xst+0.15)}] [expr {$yM2 + 0.4}]
}

# ---------------------------------------------------------------- Rd row: vss to ss
foreach x [allx $rowMS] {
    headm2 $x $yRD $RDn $RDl -1 [expr {$yVSS1 - 0.5}]
    headvia $x $yRD $RDn $RDl 1
}
# ssa: lower Metal4 line over the a pieces; ssb: upper line over the b pieces
bars ss [pieces ss [spans $rowMS [expr {max([resw $RDn]/2.0 - 0.1, $hbMS)}]]] $ySS0 $ySS1

# ---------------------------------------------------------------- Ms row: inp/inn to ss, gate vbs
foreach x [allx $rowMS] {
    comb $x $yMS $MSnf $MSw $MSl 0 $ySS0
    comb $x $yMS $MSnf $MSw $MSl 1 [expr {$yIN0 + 0.6}]
    gate $x $yMS $MSnf $MSw $MSl -1 [expr {$yVBS - 0.2}]
}
PORT vbs m2 [expr {-$oMS-$hbMS}] [expr {$yVBS-0.2}] [expr {$oMS+$hbMS}] [expr {$yVBS+0.2}]

# ---------------------------------------------------------------- M1 row: dp/dn to inp/inn, gates g1
foreach x [allx $rowM1] {
    comb $x $yM1 $M1nf $M1w $M1l 1 [expr {$yDP0 + 1.0}]
    comb $x $yM1 $M1nf $M1w $M1l 0 [expr {$yIN1 - 0.6}]
}
# gates: the a arrays join on Metal4 at yG1A through stacks in the gaps (clear of the source
# combs); the leftmost a array and the b arrays run down to their Metal2 collectors at yG1B
gates $rowM1 $yM1 $M1nf $M1w $M1l -1 $yG1A $yG1B $hbM1 $xl

# ---------------------------------------------------------------- drain bars: dp (a) and dn (b)
# the M1 and M2 drain combs, R1a's heads at the row ends (dp) and R1b's on the axis (dn); the
# Metal4 lines reach the landings of Cx (own drain) and Cn (the opposite drain)
set dsegs [concat [spans $rowM1 $hdM1] [spans $rowM2 $hbM2]]
lappend dsegs [list b -1.3 1.3] [list a [expr {-$xR1a-0.5}] [expr {-$xR1a+0.5}]] [list a [expr {$xR1a-0.5}] [expr {$xR1a+0.5}]]
set dpcs [pieces drain $dsegs]
# landings {x lowest metal}: Cxa on dp and Cxb on dn (moved up to 4 um onto a piece of their own
# drain), Cnb on dp and Cna on dn (straight above their caps: the Metal5 column)
set LCX(a) [land $dpcs a $xCX 4.0] ; set LCX(b) [land $dpcs b [expr {-$xCX}] 4.0]
set LCN(a) [land $dpcs b [expr {-$xCN}] 0] ; set LCN(b) [land $dpcs a $xCN 0]
set ext {}
foreach {s l} [list a $LCX(a) b $LCX(b) b $LCN(a) a $LCN(b)] { if {[lindex $l 1] == 4} { lappend ext $s [lindex $l 0] } }
bars drain $dpcs $yDP0 $yDP1 $ext
headvia [expr {-$xR1a}] $yR1 1 $R1l -1
headvia $xR1a $yR1 1 $R1l -1
headvia 0 $yR1 2 $R1l -1
set la [tcl::mathfunc::min {*}[xs $rowM1 a]] ; set lb [tcl::mathfunc::min {*}[xs $rowM1 b]]
PORT dp m3 [expr {$la-$hdM1}] $yDP0 [expr {$la+$hdM1}] $yDP1
PORT dn m3 [expr {$lb-$hdM1}] $yDP0 [expr {$lb+$hdM1}] $yDP1

# ---------------------------------------------------------------- M2 row: dp/dn to s2, gates g2
foreach x [allx $rowM2] {
    comb $x $yM2 $M2nf $M2w $M2l 1 [expr {$yDP1 - 0.6}]
    comb $x $yM2 $M2nf $M2w $M2l 0 [expr {$yS20 + 0.6}]
}
gates $rowM2 $yM2 $M2nf $M2w $M2l 1 $yG2A $yG2B $hbM2 $xl
# R1 top heads to vdd: R1a on the end dummies' Metal1, R1b on the inner PMOS rings
set xr [expr {[lindex [right $rowM2] 0] - $rx}]
foreach s {-1 1} {
    set y [heady $yR1 $R1l 1]
    R m1 [expr {$s*$xR1a - 0.48}] [expr {$y-0.145}] [expr {$s*($dxM2 + $rd - 0.3)}] [expr {$y+0.145}]
    R m1 [expr {$s*($dxM2 + $rd - 0.3)}] [expr {$yM2}] [expr {$s*($dxM2 + $rd)}] [expr {$y+0.145}]
    R m1 [expr {$s*1.22}] [expr {$y-0.145}] [expr {$s*$xr}] [expr {$y+0.145}]
    R m1 [expr {$s*$xr - $s*0.3}] [expr {$yM2 + $hy - 0.16}] [expr {$s*$xr}] [expr {$y+0.145}]
}

# ---------------------------------------------------------------- s2 bars and Rs2 row to vdd
foreach x [allx $rowM2] {
    headvia $x $yRS $RS2n $RS2l -1
    headm2 $x $yRS $RS2n $RS2l 1 [expr {$yVDD0 + 0.5}]
}
bars s2 [pieces s2 [spans $rowM2 [expr {max([resw $RS2n]/2.0 - 0.1, $hbM2)}]]] $yS20 [expr {$yS20+0.6}]
PORT vdd m2 [expr {-$xst-0.6}] $yVDD0 [expr {$xst+0.6}] $yVDD1
PORT vss m2 [expr {-$xst-0.6}] $yVSS0 [expr {$xst+0.6}] $yVSS1

# ---------------------------------------------------------------- neutralising caps Cx, Cn, Cn2
# All on Metal5/TopMetal1 over the rows' gaps, mirrored about the axis (side a's cap on one side,
# side b's on the other), each top plate (PLUS) strapped on TopMetal1 to its landing.
# Cx (drain to own pad): Cxb (dn over inn) at -xCX, Cxa (dp over inp) at +xCX; bottom plates down
# to the pad lines' Metal4, top plates up to landings on their drains (LCX, the drain bars).
set hx [expr {$CXs/2.0}]
foreach {inst s} {Cxb -1 Cxa 1} {
    set x [expr {$s*$xCX}]
    cap $inst $x $yCX $CXs
    # bottom plate (Metal5) down to its pad line's Metal4: inp the lower half, inn the upper
    set yv [expr {$s > 0 ? $yIN0 + 0.3 : $yIN1 - 0.3}]
    R m5 [expr {$x-0.5}] [expr {$yv-0.31}] [expr {$x+0.5}] [expr {$yCX-$hx}]
    VS 4 5 $x $yv 0.42
    # top plate (TopMetal1) up to its landing on its drain: dp the lower half, dn the upper
    set yl [expr {$s > 0 ? $yDP0 + 0.3 : $yDP1 - 0.3}]
    lassign $LCX([expr {$s > 0 ? "a" : "b"}]) xg lo
    R m6 [expr {$x-0.82}] $yCX [expr {$x+0.82}] [expr {$yl+0.82}]
    # the jog to the landing starts down on the top plate (TopMetal1 s - 0.4) where the gap
    # between them would be a notch under 1.64 (TM1.b; met by a draft of the 4.5u M1 row with its
    # drain bars 0.6 over the ring; as drawn the gap is 1.68)
    set yj [expr {$yl - 0.82}]
    set pt [expr {$yCX + ($CXs - 0.4)/2.0}]
    if {$yj - $pt < 1.64} { set yj [expr {$pt - 0.2}] }
    R m6 [expr {min($x, $xg)-0.82}] $yj [expr {max($x, $xg)+0.82}] [expr {$yl+0.82}]
    VS $lo 6 $xg $yl
}
# Cn (Miller neutralisation of M1, gate to the opposite drain) in the M1 row at +-xCN, and Cn2
# (of M2) above it in the M2 row: Cna and Cn2a (onto dn) left of the axis, Cnb and Cn2b (onto dp)
# right of it. The gate lines cross there just below (g1a Metal4 at yG1A, g1b Metal2 at yG1B) and
# just above (g2a Metal4 at yG2A, g2b Metal2 at yG2B) the drain lines, which lie between the two
# caps of a side: each side's two bottom plates and its drain landing form one Metal5 column, and
# each top plate drops straight onto its gate.
# (yCN is set with the y positions: it sets the drain bars' height)
set yCN2 [expr {$yG2A - 0.36 - 0.35 - $CN2s/2.0 - 0.6}]
foreach {a s} {a -1 b 1} {
    set x [expr {$s*$xCN}]
    cap Cn$a $x $yCN $CNs
    cap Cn2$a $x $yCN2 $CN2s
    # Metal5 column from Cn's bottom plate to Cn2's, through the drain landing
    R m5 [expr {$x-0.5}] $yCN [expr {$x+0.5}] $yCN2
    VS [lindex $LCN($a) 1] 5 $x [expr {$s < 0 ? $yDP1 - 0.3 : $yDP0 + 0.3}]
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
set hCC [expr {$CCs/2.0 + 0.6}]
set hCA [expr {$CACs/2.0 + 0.6}]
set yCA [expr {$yG2B - 1.5 + $hCA}]              ;# Cac covers the g2 landing
set yCC [expr {$yCA - $hCA - 1.2 - $hCC}]        ;# Cc just below it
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

# ---------------------------------------------------------------- pad bars: inp (a) and inn (b)
# the Ms drain combs and the M1 source combs; pad lines on Metal4: inp (lower half) to the right
# column, inn (upper half) to the left
set hbp [expr {max($hbMS, $hbM1)}]
bars pad [pieces pad [concat [spans $rowMS $hbp] [spans $rowM1 $hbp]]] $yIN0 $yIN1 [list a [expr {$xcol-0.3}] b [expr {-$xcol+0.3}]]
PORT inp m3 [expr {$la-$hbp}] $yIN0 [expr {$la+$hbp}] $yIN1
PORT inn m3 [expr {$lb-$hbp}] $yIN0 [expr {$lb+$hbp}] $yIN1

# ---------------------------------------------------------------- Rg and R2 rows
# Each gate resistor is two horizontal halves in series, one in each of two rows, the joint on
# Metal2 between their outer heads. Rg: the first row (vg ends at the axis) under the core and the
# cap columns, the second below it, whose inner head (g1) runs out on Metal3 beyond the joint and
# up on TopMetal1 into Cc's top plate. R2: the same along the top, g2 down into Cac's top plate.
set RGh [expr {$RGl/2.0}] ; set R2h [expr {$R2l/2.0}]
set yRG [expr {min($yVSS0, $yCC - $hCC) - 1.8}]
set yRG2 [expr {$yRG - 1.8}]
set yR2 [expr {max($yVDD1, $yCA + $hCA) + 1.8}]
set yR22 [expr {$yR2 + 1.8}]
foreach {s a} {-1 a 1 b} {
    foreach {h y y2 yt} [list $RGh $yRG $yRG2 [expr {$yCC - $hCC + 2.0}] $R2h $yR2 $yR22 [expr {$yCA + $hCA - 2.0}]] {
        set xc [expr {$s*(0.6 + $h/2.0 + 0.43)}]
        set xo [expr {$xc + $s*($h/2.0 + 0.24)}]
        set xi [expr {$xc - $s*($h/2.0 + 0.24)}]
        set xt [expr {$xo + $s*1.6}]
        R m2 [expr {$xo-0.2}] $y2 [expr {$xo+0.2}] $y
        VS 2 3 $xi $y2
        R m3 $xi [expr {$y2-0.2}] $xt [expr {$y2+0.2}]
        VS 3 6 $xt $y2
        R m6 [expr {$xt-0.82}] $y2 [expr {$xt+0.82}] $yt
    }
    res Rg${a}1 [expr {$s*(0.6 + $RGh/2.0 + 0.43)}] $yRG 1 $RGh 1
    res Rg${a}2 [expr {$s*(0.6 + $RGh/2.0 + 0.43)}] $yRG2 1 $RGh 1
    res R2${a}1 [expr {$s*(0.6 + $R2h/2.0 + 0.43)}] $yR2 1 $R2h 1
    res R2${a}2 [expr {$s*(0.6 + $R2h/2.0 + 0.43)}] $yR22 1 $R2h 1
}
# inner heads of the first rows joined across the axis: the ports vg and vbp
set xi [expr {0.6 + 0.24 + 0.2}]
PORT vg m2 [expr {-$xi}] [expr {$yRG-0.3}] $xi [expr {$yRG+0.3}]
PORT vbp m2 [expr {-$xi}] [expr {$yR2-0.3}] $xi [expr {$yR2+0.3}]

# ---------------------------------------------------------------- write
select top cell
puts "CORE_BBOX [box values]"
save core
gds write core_magic.gds
quit -noprompt
