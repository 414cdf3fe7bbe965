* design/spice/core_wires.spice: GENERATED, do not edit. The core's wire loads for its schematic.
* Written by `build/venv/bin/python design/layout/wireloads.py build/extracted/core.spice build/netlist/core.spice --out design/spice/core_wires.spice`
* (make wireloads) from build/extracted/core.spice, the extraction of the drawn core by
* `signoff extract signoff/core.toml core` (make extract: Magic, parasitics c), on the nets of
* build/netlist/core.spice. Regenerate it whenever the layout changes.
* extraction wiring digest: 63099977a2d89ea2
*
* These lines go inside .subckt core (design/spice/core.spice), after xpair and xboost: the benches
* that simulate the core's schematic in place of its extraction (src/birga/bench.py, schematic_core:
* the iip3 bench and the model bench's third-order runs) place them there, after checking each node
* and the digest above against the extraction the run was handed. An inner node of a leaf is named
* as ngspice names it inside core: xpair.g1a is node g1a of instance xpair.
*
* Taken: only the extraction's wiring capacitance (its Cw elements: metal, poly and the MIMs' bottom
* plates to what lies under and beside them). Not taken: the devices' own capacitance (MOS junctions
* and overlaps, the MIM's plate capacitance), which the kit's models carry on the schematic's devices.
* Those benches run the leaves' MOS at pre_layout=0, as the extraction writes its MOS: the kit's
* default pre_layout=1 adds its own estimate of the layout to each MOS, which these loads replace.
* Read: 597 elements, 709.24 fF in all.
* Floating pieces (nets on no device and no port): 96, their elements 211.69 fF; eliminated exactly
* (star-mesh), leaving series couplings between the nets they touch.
* Joints between resistor segments that the schematic draws as one resistor: 4, their
* elements 2.96 fF, lumped onto the chain's two ends by where the joint lies along its
* resistance (at a fraction x from one end: 1 - x there, x at the other).
* Elements with both ends on one net (no load): 0.17 fF.
* Floor 0.5 fF: kept 59 elements, 512.70 fF; left out 33 elements, 1.87 fF in all
* (the largest 0.389 fF).
*
* What each net sees, in fF, every other net held at AC ground (kept elements):
*   net              to vss   to vdd  to nets    total
*   inn               29.96     0.00    59.00    88.96
*   inp               30.81     0.00    57.46    88.27
*   dn                 5.40     1.65    38.67    45.72
*   dp                 6.17     1.77    39.19    47.13
*   xboost.g2a        11.58    11.98    16.28    39.84
*   xboost.g2b        12.30    11.70    15.32    39.32
*   xboost.s2a         7.86     1.46    17.17    26.49
*   xboost.s2b         6.91     1.12    16.28    24.30
*   xpair.g1a         31.50     0.00    24.42    55.92
*   xpair.g1b         32.63     0.00    22.39    55.02
*   xpair.ssa         10.76     0.00    24.08    34.85
*   xpair.ssb          8.56     0.00    24.19    32.75
*   vbp                1.16     0.00     0.00     1.16
*   vbs               55.48     0.00    39.43    94.91
*   vg                 1.18     0.00     0.00     1.18
*   vdd               33.82     0.00    29.68    63.50
*
* What it adds per net class: the sums of the rows above (an element between two nets of one
* class counts at both), in fF:
*   class              to vss   to vdd  to nets    total
*   pads                60.78     0.00   116.45   177.23
*   drains              11.57     3.42    77.85    92.85
*   inside xboost       38.64    26.26    65.05   129.95
*   inside xpair        83.45     0.00    95.09   178.54
*   bias inputs         57.81     0.00    39.43    97.24
*   supplies            33.82     0.00    29.68    63.50
*
Cwire1 inn inp 8.0278f
Cwire2 inn vbs 8.8036f
Cwire3 inn vss 29.964f
Cwire4 inn xboost.g2a 2.4545f
Cwire5 inn xpair.g1a 5.6128f
Cwire6 inn xpair.g1b 11.174f
Cwire7 inn xpair.ssb 7.4023f
Cwire8 inp vbs 9.1118f
Cwire9 inp vss 30.812f
Cwire10 inp xboost.g2b 2.447f
Cwire11 inp xpair.g1a 11.4f
Cwire12 inp xpair.g1b 4.3859f
Cwire13 inp xpair.ssa 7.3886f
Cwire14 dn dp 6.1889f
Cwire15 dn inn 14.962f
Cwire16 dn vdd 1.6526f
Cwire17 dn vss 5.4026f
Cwire18 dn xboost.g2a 0.88068f
Cwire19 dn xboost.g2b 3.7502f
Cwire20 dn xboost.s2b 9.0856f
Cwire21 dn xpair.g1a 1.1611f
Cwire22 dn xpair.g1b 2.6364f
Cwire23 dp inn 0.55803f
Cwire24 dp inp 14.698f
Cwire25 dp vdd 1.7695f
Cwire26 dp vss 6.1696f
Cwire27 dp xboost.g2a 4.1287f
Cwire28 dp xboost.g2b 0.53906f
Cwire29 dp xboost.s2a 9.0289f
Cwire30 dp xpair.g1a 3.0367f
Cwire31 dp xpair.g1b 1.0118f
Cwire32 xboost.g2a vdd 11.984f
Cwire33 xboost.g2a vss 11.578f
Cwire34 xboost.g2a xboost.g2b 1.0872f
Cwire35 xboost.g2a xboost.s2a 5.6119f
Cwire36 xboost.g2a xboost.s2b 0.60629f
Cwire37 xboost.g2a xpair.g1a 1.5101f
Cwire38 xboost.g2b vdd 11.696f
Cwire39 xboost.g2b vss 12.3f
Cwire40 xboost.g2b xboost.s2a 0.98182f
Cwire41 xboost.g2b xboost.s2b 5.0338f
Cwire42 xboost.g2b xpair.g1b 1.4806f
Cwire43 xboost.s2a vdd 1.4562f
Cwire44 xboost.s2a vss 7.8585f
Cwire45 xboost.s2a xboost.s2b 1.5511f
Cwire46 xboost.s2b vdd 1.1229f
Cwire47 xboost.s2b vss 6.9051f
Cwire48 xpair.g1a vss 31.501f
Cwire49 xpair.g1a xpair.g1b 1.704f
Cwire50 xpair.g1b vss 32.63f
Cwire51 xpair.ssa vss 10.762f
Cwire52 xpair.ssa xpair.ssb 5.9849f
Cwire53 xpair.ssb vss 8.5585f
Cwire54 vbp vss 1.1553f
Cwire55 vbs vss 55.481f
Cwire56 vbs xpair.ssa 10.711f
Cwire57 vbs xpair.ssb 10.804f
Cwire58 vg vss 1.1756f
Cwire59 vdd vss 33.821f
