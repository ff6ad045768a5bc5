# Design failures

Each note gives the cause and the fix. Figures come from schematic runs of the named bench
(`signoff sim CONFIG BENCH --corner NAME`) unless a note says otherwise. Rows still missed are
kept under "Open rows" with every attempt, as the sign-off rules ask.

## Device tables

- The PSP instance inside a kit transistor is `n.xm1.nsg13_lv_nmos`, not `xm1.nsg13_lv_nmos`, so
  `show` found nothing. The table script saves `@n.xm1.nsg13_lv_nmos[gm]` and its siblings.
- The model's `cgg` leaves out the overlap capacitances, which at L = 0.13 um are larger than `cgg`
  itself. fT in build/tables/ uses cgg + cgsol + cgdol and is checked against the model's own `fug`
  within 2 % on every run.

## Oscillator and CML divider

- An asymmetric start of +-0.15 V across the tank pushed 80 mA through the coil at the operating
  point and the run stopped on a too-small time step. The tank now starts at 0.56 / 0.52 V.
- An initial condition on a varactor gate held it off its bias for the whole run (its bias RC is
  about 18 ns), so Kvco read wrong. Only the tank nodes get initial conditions.
- The rfmode=1 varactor loses Q as one instance gets more fingers (Q 7 for 50 um in 20 fingers,
  27 for 10 um in 4). The varactor is built of 5 um, 2-finger units repeated with the kit's `m`.
- The CML divider did not divide at first: its tails sat in triode at 0.1 V and the hold pair's
  gain was about 1. Tails of 80 um, a 0.9 V clock bias and 12 um latch pairs fixed it.
- At the slow corner the divider failed below about 0.16 V input while the low bands swung only
  0.11 V. The divider got 800 Ohm loads, a 24 um clock pair and 0.3 pF input coupling (it divides
  0.15 V from 3.4 to 4.8 GHz at slow), and the cross-coupled pair grew to 80 um (it was gm-limited),
  so the slowest band now swings 0.205 V.
- Wider band switches lowered fmax at slow to 4.17 GHz. The fixed capacitor went down to 0.49 pF
  and the band unit to 49 fF, and the varactor grew by 20 %.
- ngspice's control language: `$&vec[i]` does not work in `echo` (copy to a scalar first), `reset`
  undoes `option temp` (the temperature runs set it and run without a reset), and `foreach` over
  quoted pairs passes the whole string as one word.

## Divider chain and regulator

- The first creg lost 110 mV at 3 mA and dropped out by 330 mV: the feedback divider cut the loop
  gain, the amplifier current was small and the mirrors were 5x and 10x. Mirrors of 60x then 10x, a
  36x amplifier tail and a slow integrating amplifier that adds current into the sink's diode fixed it.
- With the path idle the mirror poles collapsed, since a current-mode drive has no current at no
  load. A 250 uA minimum load (the feedback divider) keeps them up.
- A filter resistor that also carries the divider's current can't be bypassed to the right value.
  The rhigh filter now sits after the divider tap, into a gate only, and a start pulse of about
  250 ns (240 kOhm, 1.5 pF) shorts it, so vddr is within 2 % 73-121 ns after `en` at every corner.
- Doubling the amplifier current alone dropped the slow corner's rejection to 11.96 dB. The
  decoupling went from 400 to 600 pF (16.6 / 14.0 / 18.3 dB at typical / slow / fast).
- Rounded widths and periods in the divider bench's burst sources stopped a run on a too-small time
  step. The sources use exact `{1/f}` expressions.
- The supply sweep read tspc1's delay one input period long, since its search window was wider
  than the 0.5 ns input period. The window is 0.9 of an input period for each stage.

## Pulsewidth loop

- An NMOS in pw_rise fed back onto C1 fought its precharge, so C1 recovered slowly and the delay did
  not move steadily with vc. The positive feedback moved inside the buffer as a weak 0.6 um PMOS.
- clkbuf's edges were 63 ps at typical. Its last stage is now 100/200 um.
- At the slow corner the low time stayed 1116 ps even at vc = vddr, so the duty could not reach 50 %.
  A shorter delay-chain pulse, a stronger keeper, a smaller C1, heavier source degeneration (7.5 kOhm)
  and a wider amplifier input fixed the range.

## Closed loop

- The whole IP found no operating point: the dividers' feedback loops (TSPC stages and the Johnson
  counter) have no easy DC solution. The loop decks give the divider nodes initial conditions of 0.
- The loop decks first probed `xip.xpll.div`, which is a port of the IP (`div`) at the top level.
- Placing the reference against the divider's edge at the source left the start error short by the
  reference buffer's delay (206 ps for 300). The reference now runs from the start, and at the
  placement both edges are read at the detector's inputs, so the buffer's delay needs no estimate.
- A settling run whose fitted oscillator was 10 MHz off at the lock voltage counted 31 cycles in one
  reference window while the phase drifted. The count now runs between the divider's edges at the
  detector, and the lock voltage gets one more oscillator point before the ten-cycle run.
- The ten-cycle run started 14 MHz below the target although the fit said 1.6 MHz. The oscillator's
  frequency falls by about 36 MHz over the first 150 ns after a start (typical, band 7): the
  AC-coupled varactor gates and the bias ladder settle with a time constant of roughly 60 ns, since
  the varactors rectify part of the swing (gp1 rises by 70 mV, vbias1 by 25 mV). The fit now reads
  the frequency from 12.5 to 19.5 ns, which halves the error; the ten-cycle run still starts a few
  MHz off and its phase error grows before the pump catches it. The band search counts from 0.33 us,
  by which time the drift is below 1 MHz. Faster varactor biasing would cost tank Q and is not done.

## Open rows
