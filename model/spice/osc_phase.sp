* behavioural oscillator: excess phase against nominal
.subckt osc_phase vctrl excess vss fnom=4e9 f0=4e9 v0=0.575 k1=330e6 k2=0
* d(excess)/dt = 2 pi (f(vctrl) - fnom), f fitted to the oscillator bench
bint vss excess i = 6.283185307179586 * ({f0} - {fnom} + {k1} * (v(vctrl, vss) - {v0}) + {k2} * (v(vctrl, vss) - {v0}) ** 2)
cint excess vss 1
rleak excess vss 1e12
.ends osc_phase
