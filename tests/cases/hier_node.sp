* Does an element name a node inside a subcircuit instance by its hierarchical name, as the core's
* wire loads do (xpair.g1a inside core)? R1 and R2 divide 1 V; C (1 pF, 1 kohm at 159.155 MHz)
* across R2 when connected: |v(mid)| = |Z| / |1k + Z| with Z = 1k / (1 + j), 1 / sqrt(5) = 0.4472;
* 0.5 if it were left unconnected. Cin names the node inside top (xl.mid), Rt at top level (xt.xl.mid).
.subckt leaf a b
R1 a mid 1k
R2 mid b 1k
.ends
.subckt top a b
xl a b leaf
Cin xl.mid 0 1p
.ends
V1 in 0 dc 0 ac 1
xt in 0 top
Rt xt.xl.mid probe 1
Rp probe 0 1e12
.ac lin 1 159.155meg 159.155meg
.control
set num_threads=1
set numdgt=10
run
print vm(xt.xl.mid) vm(probe)
.endc
.end
