# A made-up layout script for the tests of birga.netlist's array reader (tests/test_netlist.py):
# the size table and the array calls in the form of design/layout/core.tcl, with other sizes than
# the design's (MSarr sets three arrays a side; the others take the default two). Not drawn by Magic.

# ---------------------------------------------------------------- sizes (one line each)
# RF MOS: each side is two arrays of nf fingers (schematic m = 2 nf, ng = 1), finger w x l
set M1nf 4  ; set M1w 5.0 ; set M1l 0.13    ;# M1a/M1b (rfnmos)
set MSnf 3  ; set MSw 2.0 ; set MSl 0.50 ; set MSarr 3    ;# Msa/Msb (rfnmos), three arrays a side
set M2nf 5  ; set M2w 2.0 ; set M2l 0.13    ;# M2a/M2b (rfpmos)
set DUMnf 2                                 ;# fingers of each row-end dummy
set RDn 10  ; set RDl 1.68                  ;# a resistor's segments and length

# ---------------------------------------------------------------- drawing helpers
proc mos {inst kind cx cy nf w l {dir 0}} { }
set P [expr {2 * 10.0}]

# ---------------------------------------------------------------- devices
foreach {n x} [list L -30 R 30] {
    mos M1a$n rfnmos $x $yM1 $M1nf $M1w $M1l 1
    mos Msa$n rfnmos $x $yMS $MSnf $MSw $MSl 1
    mos M2a$n rfpmos $x $yM2 $M2nf $M2w $M2l -1
}
foreach {n x} [list L -10 R 10] {
    mos M1b$n rfnmos $x $yM1 $M1nf $M1w $M1l 1
    mos Msb$n rfnmos $x $yMS $MSnf $MSw $MSl 1
    mos M2b$n rfpmos $x $yM2 $M2nf $M2w $M2l -1
}
foreach {n s} {L -1 R 1} {
    mos DM1$n rfnmos [expr {$s*$dxM1}] $yM1 $DUMnf $M1w $M1l
}
