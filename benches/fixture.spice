* Birga's port fixture, one for every bench (bench side only; nothing here is part of the IP).
*
* The 100 ohm differential port is two 50 ohm halves driven in antiphase, each behind a 1 nF
* series DC block on the bench side, so that the DC-coupled pads (the CG sources, about 0.3 V)
* keep their own bias: no port grounds them. Each pad carries 100 fF, each output 0.5 pF
* (the next mixer stage). Parameters, all changed with alterparam:
*   rport   half the port resistance (50); a very large value leaves the pads undriven
*   tcirc   the circuit temperature in C, so that the port resistors stay at 290 K (dtemp)
*   acdm    differential AC EMF (V) across the whole port; accm  common-mode AC EMF (V)
*   a1 a2   differential EMF amplitudes (V) of two tones at f1 and f2, starting at tdel
* The available power of one tone is a^2 / (8 * 2 * rport) W.
.param rport=50 tcirc=27 acdm=1 accm=0 a1=0 a2=0 f1=1e9 f2=1.05e9 tdel=0

Vp1 pe1 0 dc 0 ac {accm+acdm/2} sin(0 {a1/2} {f1} {tdel})
Vp2 pe pe1 dc 0 sin(0 {a2/2} {f2} {tdel})
Rportp pe pb {rport} dtemp={16.85-tcirc}
Cblockp pb inp 1n
Vn1 ne1 0 dc 0 ac {accm-acdm/2} sin(0 {-a1/2} {f1} {tdel})
Vn2 ne ne1 dc 0 sin(0 {-a2/2} {f2} {tdel})
Rportn ne nb {rport} dtemp={16.85-tcirc}
Cblockn nb inn 1n

Cpadp inp 0 100f
Cpadn inn 0 100f
Cloadp outp 0 0.5p
Cloadn outn 0 0.5p
