* behavioural divider chain: the oscillator's total phase over n
.subckt div_phase excess out vdd vss fnom=4e9 n=32 delay=0 offset=0 sharp=60
* total phase = 2 pi fnom (t - delay) + excess; the output is high for half of each of its cycles
bout out vss v = v(vdd, vss) * 0.5 * (1 + tanh({sharp} * sin((6.283185307179586 * {fnom} * (time - {delay}) + v(excess, vss)) / {n} + {offset})))
.ends div_phase
