* Noise figure of a 6 dB resistive pad at 125 C, driven from a 50 ohm source held at 290 K.
*
* Known answer: a matched attenuator of loss L at temperature T has F = 1 + (L - 1) T / 290 K;
* L = 4 (6 dB) and T = 398.15 K give F = 5.1188, NF = 7.09 dB. At the output each resistor's
* noise arrives as: source and R1 e/4, R2 e/4, R3 e/2 (e = sqrt(4 k T R) of that resistor).
*
* The source is held at 290 K with dtemp, relative to the circuit's 125 C: 16.85 - 125 C.
* An instance's temp=X does not work here: in .noise ngspice-45 takes a resistor's temp=X as
* X + 27 C (temp=16.85 gives the noise of 317 K, temp=27 that of 327.15 K, whatever the .temp),
* while dtemp gives the stated temperature. The port fixture of the benches uses dtemp for this.
*
* The 50 ohm load is noiseless (noisy=0): it is not part of the two-port, and F does not depend
* on a noiseless load, since every contribution reaches the output through the same divider.
.temp 125
Vsrc src 0 dc 0 ac 1
Rsrc src a 50 dtemp={16.85-125}
R1 a m {50/3}
R2 m 0 {200/3}
R3 m out {50/3}
Rload out 0 50 noisy=0
.control
set num_threads=1
set numdgt=10
noise v(out) Vsrc lin 1 1e9 1e9 1
print all
.endc
.end
