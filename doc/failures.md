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

## Detector, pump and bias

- The pump's mirrors missed by 6-15 % at the window ends with 0.29 V of headroom at 1.14 V in
  moderate inversion. Weak-inversion wide-swing cascodes (400 um / 200 um sources) brought the match
  to 1.4 / 2.3 / 1.4 % (typical / slow / fast) over vctrl 0.30-0.85 V.
- The PMOS reference cascode was wired with drain and gate swapped (236 uA at fast); corrected.
- The reference moved 0.65 mV/K and 0.2 V/V: a moderate-inversion core and DIBL in the multiplier.
  Weak-inversion devices, a cascode on the multiplier device and a two-diode stack fixed the drift.
  vmid still spans 0.521-0.621 V over the corners (see the open items).
- Detector release on a rising reference edge: the reset opened about 250 ps after that edge, and a
  divider edge 300 ps behind it was captured as a dn pulse a whole cycle long (a 1.1 pC kick of the
  wrong sign). `en` is now re-timed on the reference's falling edge; the first pulse is then up and
  273 ps wide for a 300 ps late divider (detector bench, typical).
- The kit flip-flops' lock pulse (0.58 ns) outlasted a 0.5 ns sample of up, so `wide` was high in
  lock. The samples are now taken 1.2 ns after the edge (1.45 ns slow, 0.98 ns fast).
- A reset path of gates only spread 2x over the corners (147 / 205 / 296 ps). The delay is now mostly
  a rhigh-cmim RC, whose resistance falls with temperature: 211 / 253 / 162 ps.
- The pump's diode dump loads left the sink node 15-23 mV off its switched voltage, and charge shared
  at every switch moved the zero-charge phase by about 27 ps. Both dump switches now share one node
  held at vctrl by a follower.
- The loop settled 80 ps off at the typical corner (settling run, lock_error_ps 85.8) although the pump
  bench, which held vctrl near vmid, put the zero-charge phase within 9 ps. The divider's clock edge
  at the detector was 130 ps (20-80 %) against the reference's 20 ps, and the kit flip-flop's delay
  grows with a slow clock edge: dn came 45 ps later than up. div4's output stage is now an inv_4
  (44 ps edges, 7 ps skew), and the settling run drives the detector through the same stage.
- The pump's sink mirror copied 10.54 times instead of 9.9 at ff, 1.14 V, 125 C. Its reference
  cascode's gate sat a fixed 141 mV (xrn) above a mirror gate that falls to 0.23 V there, which left
  the cascode 93 mV. The cascode gates now come from a long-channel diode of their own and the
  mirror is 5.6 um long. The reference cascode keeps 140 mV and up/dn match over 0.30-0.85 V within
  +0.7 / -6.0 % at that crossing (DC run of the cell alone), and the static offset there went from
  -24.8 / -83.6 / -149.4 ps to 29.9 / -16.2 / -41.0 ps at vctrl 0.30 / 0.60 / 0.85 V (pump_offset
  bench, schematic).
- The dump follower had about 2 kOhm of output resistance, and its PMOS pair's tail had 0.2 mV at
  ss, 1.14 V, -40 C and vctrl 0.80 V, so dump sat 57 mV high. Two complementary five-transistor
  followers now share dump (260-670 Ohm). What is left of their error, +7 to -17 mV over the window,
  comes from drain voltages that follow vctrl on one side of each pair, and it is the largest part
  of the static offset that remains (static_offset below).
- bias held itself in a starved state (3.7 uA core against 23.6 uA) at ss, bcs passives, 125 C.
  The output cascode xmn2c took its gate from vtop, which carries R2's drop and falls with the core
  current, so a low-current state put xmn2 in triode and kept itself there, and the start-up's
  sense could not trip in it. xmn2c now takes its gate from a cascode of its own on the diode side
  (xmn1c, xmn2c twice its width), so xmn2's drain sits near nc at any current. The bias_start bench
  reads 23.6 uA there after a 10 us ramp and from the starved .ic start, and search_hold at that
  crossing went from 184.7 to 0.66 mV (detector bench, schematic).
- The start-up never let go when cold (design review P1). Its 0.5 um sense against the 2 um diode
  and a PMOS pull-up that gives more current when cold (0.84-2.05 uA) left st at 0.16-0.40 V at
  -40 C, and the start-up device carried up to 1216 nA (ss, wcs, -40 C, 1.26 V), which lifted vmid
  to 0.695 V. The sense is now L 2 um at 1/1.5 of xmn1 against a 220 kOhm rppd pull-up, R1's type,
  so the trip follows the core over the passive corners at 4.0-6.3 uA, between the starved
  3.7-3.9 uA and the lowest running 9.5 uA. The injector's source sits on ns, which reverse-biases
  it once the core runs (an lv NMOS leaks 5-8 nA at ff, 125 C even with its gate on its source).
  It now carries at most 0.66 nA, and vmid at ss, wcs, -40 C reads 0.639 / 0.647 V at 1.14 / 1.26 V.
- An earlier start-up mend made the whole-IP ten-cycle run at typical stop. That failure was not
  reproduced: the ten-cycle deck taken to 40 ns passed with that mend and with the old cell alike,
  their bias nodes static at the same point. With the mended cell the ten-cycle run converges
  (count_error 0, 9.482 mW; bench ten of benches/long.toml, schematic with the extracted pw_core).
- With en low, bias kept its outputs running (design review S2). xms4 and xms5 stop the core and
  the amplifier's tail, but nothing drove ia_o, which xcc holds, so the PMOS mirrors and through
  nb the NMOS ones ran on until leakage moved the gates. The bias_start bench now has a copy with
  the supply up and en falling at 2 us and rising at 6 us from a kit buffer. On the old cell it
  read 14.7 / 100.6 / 94.7 uA on ib_cp / ib_cml / ib_vco from 2.5 to 6 us and 0.81 mA from the
  copy's supply (typical, 27 C, 1.2 V).
- Pulling the mirror gates to the rails is not enough at the hot fast corner. An lv NMOS of
  14 um / 1 um with its gate on its source carries 486 nA at ff, 125 C and 0.9 V (xmnv's size; a
  DC deck of the device alone), since the long lv devices have the lower threshold, and xmpm
  leaks 12.7 nA the same way. Each mirror's sources now go through a thick-oxide switch
  (sg13_hv_nmos or sg13_hv_pmos, about 0.1 nA/um off there), and the gates go to the far rail:
  ia_o to vdda, vm_l to vdda, nb to vss. A diode keeps a foot or head switch of its own at its
  outputs' current density, because its gate on the rail would otherwise leak the outputs'
  sources past their switch. The switches shift the enabled outputs by -1.1 to +0.8 % and vmid
  by -0.2 to -1.0 % against the old cell (ib_cml -1.13 % and vmid -6 mV at ss, 125 C, 1.14 V,
  where the amplifier's output and the follower's loads lose 12 and 38 mV of headroom).
- A first version left the gates floating behind the switches. The gates then followed their
  sources and the currents decayed only as the switched nodes charged: ib_vco read 51 nA and vmid
  65 nA at typical, 27 C. The vmid follower also needs its diode held at zero current, so vm_t is
  tied to vmid while off, and ltop goes to vss so that xmld stays shut with the filter on its
  drain. At ss, -40 C that tie has only 0.55-0.6 V of drive, so it is a transmission gate.
- trap rings by about 0.1 uA from step to step in the currents of the large gates and the filter
  while the bias is off. The bench prints each off current as its largest 0.25 us average from
  2.5 to 6 us, which is under 1 nA where the instantaneous current swings by 0.16 uA.
- Result on fed8bd4 (signoff sim of bias_start at typical, slow and fast and at the four corners
  of benches/crossings.toml, each at -40 and 125 C and 1.14 and 1.26 V, schematic): off currents at
  most 0.81 nA (ib_cp), 2.59 nA (ib_cml), 2.06 nA (ib_vco), all at ss, 125 C, 1.14 V, and 9.02 nA
  (vmid, ff MOS, wcs passives, 125 C, 1.26 V). The vmid figure is the drain junction of xmld, 8.2
  nA at ff, 125 C with vmid held by the filter, which no switch removes. The core runs at 9.52 uA
  or more before en falls and at 9.13 uA or more 1 us after it rises (ss, -40 C, 1.14 V). bias
  itself draws 0.2-2.1 nA while off at -40 C, 147-156 nA at ss, 125 C and 814-857 nA at ff, 125 C,
  not traced further. The pump behind ib_cp still draws 7-20 uA 3 us after en falls (the copy's
  supply less bias's own), since its ibias node has no pull-up of its own.
- Wider heads (480 um for the PMOS mirrors, 160 um for each follower load) were tried to take the
  last 1 % off the enabled outputs and were not kept. Off, the PMOS head's leakage then reached
  ib_cml at 10.13 nA (ff, 125 C, 1.26 V), vmid settled to 13.14 nA at ss, -40 C, 1.26 V, and the
  run at ff MOS, wcs passives, -40 C, 1.26 V stopped on a too-small time step in the bench's en
  buffer at 2.014 us (signoff sim of bias_start at the same seven corners).
- The pump_offset bench at typical (-40 and 125 C, 1.14 and 1.26 V, schematic) on fed8bd4 reads
  static_offset 25.59 / 26.97 / 45.08 / 45.19 ps against 25.62 / 26.96 / 44.99 / 45.04 ps on the
  old cell, and Icp within +1.1 %. The largest move is the 0.85 V point at -40 C, 1.14 V, from
  -21.42 to -17.73 ps.
- A planted bug (tests/faults/bias_no_pullup.patch: no pull-up on ia_o and the PMOS head switch
  always on) leaves ib_cml at 100.9 uA with en low (typical, 27 C, 1.2 V), and
  tests/test_bias_faults.py shows bias_off_cml missed on it. Without the pull-up alone, ib_cml
  reads 18.9 nA at ff, 125 C, 1.26 V, since ia_o then stays low and the head's leakage reaches
  the output.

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
- The tail's noise at 1 MHz was mostly the bias chain's. The gate filter (about 10 kOhm and 2 pF)
  had its corner near 8 MHz, so the bias cell's output noise reached the tail through the 23x
  mirror: 0.68 nA/rtHz at 1 MHz into the centre tap (a .noise deck of vco with the bias cell,
  typical, band 7, vctrl 0.6 V, tank held at 0.55 V, schematic). The filter is now 78 kOhm of
  rhigh against 12 pF of PMOS gate capacitance to vdda, a corner near 170 kHz, and the diode is
  24u/1u. The same deck reads 0.157 nA/rtHz (-12.8 dB). A corner near 120 kHz (16.5 pF) read
  0.124 nA/rtHz but slowed the start.
- The larger filter would take microseconds to charge from en, and the search counts 0.33 us
  after it. A pulse timed from en inside the cell (rhigh and 0.5 pF into an inverter, 110-330 ns)
  now shorts the filter resistor through a transmission gate. An NMOS alone did not conduct while
  pgate sat near vdda, so the gate crawled through the resistor and the tail never started at ff,
  1.26 V, 125 C. The gate slews on the bias cell's 100 uA. Started from en with the bias cell
  running (band 8, vctrl 0.575 V, design decks of vco, coil, bias and cml_div2), the tank reaches
  90 % of its final swing 83 ns after en at ff, bcs, 1.26 V, 125 C and 164 ns after it at ss,
  wcs, 1.14 V, -40 C.
- The diode's longer channel no longer matches the tail's 0.26 um, so the mirror ratio moves with
  the corner: the tail carries 1.94-2.54 mA from ss, 1.14 V, -40 C to ff, 1.26 V, 125 C against
  2.11-2.33 mA before (.op of the same deck). The oscillator rows still hold at every corner and
  temperature end (below).
- The varactor taps came straight from the ladder, filtered near 90 MHz, so a vdda step moved the
  frequency at -463 MHz/V, close to Kvco. A fixed quiet reference has no headroom for the 1.10 V
  tap at 1.14 V, so the ladder stays on vdda and each tap now passes through 250 kOhm of rhigh
  into 9 pF of MIM, a corner near 70 kHz. The oscillator bench reads the pushing 30-35 ns after a
  20 mV step of vdda against the same run without the step, at the band nearest 4 GHz and vctrl
  0.575 V: -4.3 to +6.4 MHz/V over typical, slow and fast at their own and both end
  temperatures (row osc_pushing, at most +-38 MHz/V; `signoff sim` of the oscillator bench,
  schematic). The static pushing after calibration stays as budgeted (about 28 MHz for 60 mV),
  since the ladder is ratiometric.
- MOS capacitors on the taps first, at 8 fF/um2, leaked through their gates: the taps sat 10-70 mV
  low in the oscillator bench at typical. With MIM and about 1 MOhm the varactor gates' own
  leakage still dropped 8.0 and 14.8 mV across the resistors at ff, 1.26 V, -40 and 125 C (row
  osc_taps, at most 5 mV, at the operating point with vctrl at 0.30 V), so the resistors went down
  to 250 kOhm and the capacitors up to 9 pF. The drop is now 0.10-4.15 mV, the most at ff,
  1.26 V, 125 C.
- The filtered taps hold the charge the varactor gates draw once the tank swings, so they move
  from the operating point once it oscillates (tap_shift_mv: 1.5-10.3 mV within 10 ns, the most
  at ff, 125 C) and come back over microseconds. At start-up the bypass pulse covers this, but a band step during the search moves
  the swing and so the taps again. This is not yet measured in a search.
- The oscillator bench also prints Kvco over 50 mV at each window end in every band. The slope at
  0.85 V is 24-63 % of the band's mean Kvco and at 0.30 V 72-85 % at typical, so
  osc_kvco_window (+-30 %) misses: 38-39 % at fast, 42-76 % at typical and 72-94 % at slow,
  the most at ss, 1.14 V, -40 C. The cell before the tap filters read 63 % at typical,
  27 C, on the same bench. The slope runs and the pushing run raise the bench from 1.8 to about 4
  CPU-minutes a run at typical, and its time-out went from 12 to 15 minutes.
- On the mended cell the oscillator bench reads fmin 3.511-3.727 GHz, fmax 4.308-4.532 GHz,
  overlap at least 155.0 MHz and stress at most 1.358 V at typical, slow and fast, each at its own
  temperature and at -40 and 125 C (`signoff sim` of the oscillator bench, schematic).
- ngspice's control language: `$&vec[i]` does not work in `echo` (copy to a scalar first), `reset`
  undoes `option temp` (the temperature runs set it and run without a reset), and `foreach` over
  quoted pairs passes the whole string as one word.
- The oscillator's filtered varactor taps at the crossing corners (`signoff sim benches/crossings.toml
  oscillator` at its four corners, ca77549, schematic): the range, stress and pushing rows hold
  (fmin 3.788 GHz at worst, fmax 4.267 GHz, overlap 155.0 MHz, stress 1.361 V, pushing -5.5 to
  +7.5 MHz/V), but at ff MOS with slow passives, 1.26 V, 125 C the varactor gates' leakage drops
  6.79 mV across the 250 kOhm tap filters against osc_taps' 5 mV. The filters are now 160 kOhm
  and 11 pF (corner near 90 kHz, 22 % more MIM area): the drop there reads
  4.44 mV (`signoff sim benches/crossings.toml oscillator` at that corner, 125 C, on 8134e8b with the
  change, schematic), and the range, stress and pushing rows hold there (fmin 3.448 GHz, fmax
  4.218 GHz, overlap 165.7 MHz, stress 1.370 V, pushing -1.56 MHz/V).
- The varactor gates' 30 kOhm bias resistors gave them a 61 ns time constant, so the oscillator
  drifted 26 MHz over the first 150 ns after a start (loop bench, typical), about a fifth of Kvco
  came through the gates only after that time, and every fit needed 300 and 200 ns runs to reach
  the settled levels. The resistors are now 7.5 kOhm and the gates settle in about 15 ns. On the
  loop bench at typical (`signoff sim`, schematic, 3a23419 against e849bf2) the start drift reads
  -11.4 MHz against -25.9, the ten-cycle run's oscillator drift -0.05 MHz against -1.57,
  model_error_pct 16.5 % against 18.3 % and lock_error_ps 12.20 against 12.21, with the fit's runs
  at 120 and 80 ns. The lower resistance loads the tank: the swing at typical, band 8, reads
  0.551 V against 0.569 V, and the model bench at typical (fcba587) estimates the oscillator at
  -113.75 dBc/Hz at 1 MHz against -115.06 (the tail's part, through the gates' faster response to
  the tank's common mode, -118.8 against -122.8 dBc/Hz) and the jitter at 493 fs against 484 fs
  (estimates from simulated sensitivities and device noise). Both stay within their budgets.
- With the lower resistance the oscillator at ff MOS, slow passives, 1.26 V, 125 C runs at
  3.44 GHz at band 15 and 0.30 V, where 20 cycles from 4 ns no longer fit in the oscillator
  bench's 10 ns runs, so the bench stopped on a division by zero. Its runs are now 10.6 ns.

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
- divider_count missed at ss, 1.14 V, -40 C because the divider bench drove cml2cmos with 0.175 V a
  side through 50 Ohm, below what cml_div2 gives at any corner (0.24 V at ss, bcs, 125 C and 0.29 V
  at ss, -40 C from the tank's 0.2 V peak, in a deck of cml_div2 alone). At ss, -40 C the stage's
  gain does not overturn its keeper below about 0.22 V a side, so it stayed latched from the
  operating point on. vddr (1.026 V there) and the initial state were not the cause. The bench now
  drives 0.24 V a side through cml_div2's 800 Ohm loads with creg settled from the start, and the
  cell is unchanged. count_ok reads 1 there and at every corner and crossing at -40 and 125 C
  (divider bench, schematic), with little margin: the chain needs about 0.23 V a side, and it runs
  only to 2.2 GHz at ss, -40 C and 2.0 GHz at ss, bcs, -40 C.
- At ss, bcs passives, 1.14 V, -40 C the chain divides a 4.0 GHz tank but not 4.1 GHz, since
  cml_div2 gives only 0.245 V a side there and cml2cmos's gain stage no longer swings rail to rail
  (a deck of cml_div2, cml2cmos and tspc_div2 alone, ideal 100 uA bias, ideal 1.026 V rail; with
  wcs passives it divides up to 4.5 GHz). A first attempt set cml_div2's tails at 12 times the
  diode instead of 10: it divided 4.1-4.5 GHz there and kept the oscillator rows within 0.3 % of
  the sign-off run, but at 0.2 V peak and 4 GHz it stopped dividing at 125 C (typical, ss with bcs
  passives, ff at 1.14 V), since the latch's own rate rises with its current. It was not kept. The
  gain belongs in cml2cmos. Both lv thresholds are 0.52 V at ss, -40 C, so an inverter at its trip
  point on a 0.99 V vddr runs at 1.4 uA and about 83 uS, with a gain near 1 at 2.25 GHz, and the
  keeper held the stage latched below 0.22 V a side. The enable bench showed the same at ss,
  1.14 V, -40 C (117 cycles miscounted, vddr 0.995 V).
- A second attempt made cml2cmos's input and gain stages NMOS common-source stages with always-on
  PMOS loads (3 um and 1.8 um, resting near 0.65 V of gate voltage) and removed the keeper. In
  `signoff sim` runs of the cell alone (branch fix-c2c, commit c73a18b, schematic) the divider
  bench counts right with fmax 2.8 GHz, the top of its sweep, at every corner and crossing at -40
  and 125 C (2.2 GHz at ss, -40 C before), the enable bench reads 0 cycles at ss, 1.14 V, -40 C,
  and the ripple bench 12.40 ps at slow (13.70 before). The chain's current rises by 0.4-1.1 mA,
  the regulator bench does not yet load creg with it, and the oscillator and jitter runs were not
  made on the new stage, so it is not in this sign-off run, and the case stays under
  ``crossings`` in signoff/pending.
- The NMOS stages were rebuilt and kept. Each half of cml2cmos is now an NMOS common-source input
  stage (2 um) self-biased through its 40 kOhm feedback resistor, with a 3 um PMOS load whose gate
  is at vss, then a DC-coupled NMOS gain stage (2 um) with a 1.8 um always-on load, then the output
  inverter. The keeper is gone. At ss, 1.14 V, -40 C the input stage rests at 0.82 V, and 0.24 V a
  side at 2.4 GHz gives 0.29 V at its drain and 0.82 V pp at the gain stage. In a deck of cml_div2,
  cml2cmos and two tspc_div2 on an ideal 0.87 vdd rail, driven by the tank at 0.2 V peak, the cell
  divided 4.0-5.25 GHz at eight corners and crossings, and at ss, bcs, -40 C also at 0.12 V peak. A
  gain-stage load of 1.5 um lost 4.75 GHz at ss, wcs, -40 C, and 2.2 um moved the duty to 36 % at
  ff, wcs, 1.26 V, -40 C. Started with both stages' nodes at the rails (the output stuck), the
  chain counted right again within 10 ns at the four corners tried (ss with bcs and wcs passives at
  -40 C, ff, wcs, 1.26 V, -40 C, and typical). cml2cmos now draws 0.58-1.32 mA from vddr (0.29 mA
  at typical before).
- The divider bench now also drives a copy of cml_div2, cml2cmos and tspc_div2 from the tank's
  smallest swing (0.2 V peak a side through 50 Ohm), stepping the tank from 4.0 to 5.0 GHz with its
  phase continuous, and prints the highest step up to which every step divides (fmax_ghz, in GHz of
  tank). The copy starts with cml2cmos's output stuck, and the first step's last 4 ns must count
  right. Its runs (`signoff sim`, schematic, f0d1430, at typ_1p20V_27C, slow_1p14V_125C and fast_1p26V_m40C,
  and at benches/crossings.toml's four corners, each also at -40 and 125 C) read count_ok 1 and
  fmax_ghz 5.0, the top of the sweep, at all 21 points, against the divider_range rows' 4.75 GHz.
  The duty of the 2 GHz clock reads 49.8-51.7 %, the stage delay 71-145 ps (96 ps at typical, 182
  ps before), and a run takes 1.1-1.3 minutes as before.
- On the new cml2cmos the enable bench found no transient operating point at typical, since the
  stage's output rests near the first tspc_div2's trip point while the bench holds that stage's
  output at 0. It now also starts cml2cmos's output at 0, as do the divider fit, the path's
  switching deck for the jitter estimate and the ripple and loop_ip decks, since the divider fit's
  operating point stalled in the model bench the same way (the ripple and loop benches were not run
  on the new stage). At fast the enable bench then read count_error 1, with every div period 8.000
  ns within 5 ps: the chain's delay there is a whole number of input periods, so each div edge fell
  within 8 ps of an input edge, and the enable's droop moved one input edge across a div edge (17
  input edges in one division, 15 in a later one). count_error now takes each division's length in
  input periods, which a missing or extra cycle moves by a whole period, and a test holds the case.
  The same waveform reads 0.
- With both mends the enable bench reads count_error 0 at ss, 1.14 V, -40 C (droop 6.28 mV, vddr
  1.023 V) and at typical, slow and fast (droop 10.65, 12.72 and 8.93 mV; `signoff sim`, extracted
  pw_core, b567ea6). The regulator bench at slow reads dropout 122.0 mV at its 3 mA (129.0 mV at
  1.26 V, 125 C). It has no load parameter, so a copy of its deck drawing 0.6 mA more throughout,
  the whole of cml2cmos's current at slow, read 123.1 and 129.8 mV against 140 mV, rejection 17.4
  dB and regulation -11.1 mV. At the crossing ss, bcs, 1.26 V, 125 C the bench reads 135.4 mV and
  the loaded copy 136.6 mV, 3.4 mV inside the limit. The oscillator bench at typical reads fmin
  3.6132 GHz, fmax 4.4248 GHz, overlap 186.91 MHz and stress 1.3508 V, against 3.6132, 4.4245,
  186.80 and 1.3510 with the old cml2cmos in the same deck.
- The model bench at typical on the new stage (`signoff sim` of bench model, schematic but for the
  extracted pw_core, 6006fc3, 10.4 minutes, 28.6 CPU-minutes) estimates the jitter at 521.98 fs
  against 493 fs before and cml2cmos's edge at 165.7 fs against 162 fs (estimates from simulated
  sensitivities and device noise). cml2cmos's share is 74.1 fs. The largest shares are the pump
  (280.2 fs), creg on the dividers (249.7 fs) and on the sampling path (232.2 fs) and the filter
  resistor (184.3 fs). The 493 fs came from an earlier tree's model run, and no model run of this
  tree with the old stage was made, so the 29 fs rise is not apportioned. coldstart reads 8.06 us,
  bandwidth 1.55 MHz and phase margin 58.5 deg.
- creg's drive-mirror repair (below) was merged once and taken out again. With vddr at its 0.9
  vddc target, the loop bench at slow (`signoff sim` of the merged tree) stopped in its block fits,
  because the detector fit read the wide flag's sampling delays after ref and after div as 1.44 and
  1.60 ns, 10.8 % apart against the 10 % that the fit allowed. div reaches the detector from an
  inverter on vddr and ref from refbuf on vdda, so the two delays differ by design, while the model
  carried one delay for both sides. The model now takes them apart (wide_ref_delay_s and
  wide_div_delay_s, each side sampled after its own edge), the fit returns both without comparing
  them, and the repair is merged again. The loop bench at slow on ba634e9 (`signoff sim`,
  schematic, build/mc/loop_slow) passed its block fits with the delays at 1.441 ns after ref and
  1.597 ns after div. It read lock_error_ps 31.61 (25.26 on 073cfca without the repair, see
  lock_corners under "Open rows") and model_error_pct 8.93 (settling 5.39, ten-cycle 8.93).

- creg lost regulation at ff, 1.14 V, 125 C (design review K4). Its drive mirror (4/0.5 um) needed
  0.39 V of Vdsat there, while the 0.5/0.13 um diode holds the drive node at 0.37-0.45 V, so the
  mirror's output sank about 8 uA less than its input. The integrator's pmos can only add current
  into that node, and with vint at the top of its range it still gave 7.5 uA. The pair had to
  unbalance instead: vfb sat 16-26 mV above vref, vddr 41-65 mV above its target, and the pass kept
  only 82 mV, where its conductance let the 20 MHz rejection fall to 10.0 dB (op and regulator bench
  of creg alone at the old sizes). The same offset was 7-11 mV on vfb at typical.
- The mirror is now 32/1 um (Vdsat 0.12-0.26 V) and a 2/1 um device gives the drive node 1/16 more
  sink than the pair, so the integrator always has current to source. The integrator's pair went to
  8/1 um and its mirror to 1/4 um for gain, and its capacitor to 0.5 pF, because with 1 pF the start
  at ss, -40 C took 300-400 ns. The reference tap was 0.357 vddc, since the divider's enable switch
  carried 0.7 % of it: the switch is twice as wide and the top resistor 1 um shorter, and vddr's
  target is 0.90-0.903 vddc. At 1.14 V the pass still has only 110-125 mV against a Vdsat of
  0.13-0.19 V, so it works in triode (design review P5), but the drop it gets back is enough.
- Over typical, slow, fast and the four crossings, each at -40 and 125 C and 1.14 and 1.26 V (28
  points, `signoff sim ... regulator --at temp=-40,125 --at vdd=1.14,1.26`, schematic, commit
  84d15bb), rejection reads 17.7-24.8 dB (17.70 dB at ff, 1.14 V, 125 C), dropout 110-135 mV,
  start-up 77-171 ns, droop 17.7-25.5 mV, and vddr sits -14.6 to +9.8 mV from the level at which
  vfb equals vref (light path or 3 mA). The pass's Vds less its Vdsat is -81 to +0.3 mV.
- A first try sank the integrator's current through an nmos from vint, with the mirror 1/8 short in
  place of the surplus. It rejected only 10.8-12.3 dB at 125 C (ff and ss) and ran out of range at
  ss, -40 C (vddr 31 mV low at 3 mA), in runs of creg alone at eight corners. The pair's tail
  current carries part of vddc's ripple, and an unequal mirror passes that share to the drive node.
  It was not kept.

- Ripple at 5 MHz on vddc cost the sampling edge 19.8 ps pp at the slow corner (design review
  K15), since creg's loop, not its decoupling, must reject it there. At that corner the old
  integrator sat at the top of its range with vddr about 15 mV high, which left the pass 109 mV
  (an op of creg alone). With the drive mirror mended the ripple bench reads 11.76 ps pp at 5 MHz (one period,
  slow corner, `make ripple-5mhz`'s command, doc/long-runs.md), with 1.05 mV pp left on vddr,
  and 7.87 ps pp at 20 MHz (13.70 before).

## Pulsewidth loop

- An NMOS in pw_rise fed back onto C1 fought its precharge, so C1 recovered slowly and the delay did
  not move steadily with vc. The positive feedback moved inside the buffer as a weak 0.6 um PMOS.
- clkbuf's edges were 63 ps at typical. Its last stage is now 100/200 um.
- At the slow corner the low time stayed 1116 ps even at vc = vddr, so the duty could not reach 50 %.
  A shorter delay-chain pulse, a stronger keeper, a smaller C1, heavier source degeneration (7.5 kOhm)
  and a wider amplifier input fixed the range.
- The first pump settled at 47.2 % duty at slow and 55.0 % at fast: its follower's idle node sat
  0.1-0.15 V off vc while it took the steered current, and up and down differed by 8 % at fast. An
  RC average of clk_adc against vddr/2 driving an OTA passed every corner, but it is not the combined
  pump with a follower and a self-biased mirror that the specification asks for, so it was dropped.
- A replica node shared with the idle node left the idle node 18 mV under vc (1.54 % duty error): the
  pump now has a unity-gain idle follower and a separate replica node, whose amplifier trims the
  source current to the sink's.
- clkb from the kit inverter lags clk_adc, and the pump locked at 46.7 % with it in a pump-only bench.
  Both phases are re-inverted inside the pump and aligned by a weak cross-coupled pair.
- The follower's PMOS loads ran out of headroom at the slow corner (-36 mV, 0.71 %): wider
  weak-inversion loads reached -23 mV. The transmission gates' channel charge gave 1.23 % at fast:
  halved gates reached 0.78 %, and a 64 um source 0.53 %.

## pw_core layout and extraction

The layout is drawn by layout/pw_core.py (`make layout`) and checked by `signoff run
signoff/pw_core.toml --only drc,lvs`; extraction figures are from `signoff extract` and the
corrector and core benches on the extracted netlist.

- The first channel scheme ran every stub on Metal3, so a stub from the row below and one from the
  row above at the same x needed their tracks in a fixed order. The transmission gates' complementary
  gates (ck against ckb, vc against idle) made that order a cycle, and placement alone could not
  break it. Stubs of the row below now run on Metal2 and stubs of the row above on Metal4, with the
  tracks on Metal3 between them, so no order is needed and tracks are shared left to right.
- DRC M1.d (Metal1 area) on the 0.3 um fingers of pw_ctrl's keeper: the via pad on a strip is now
  0.21 x 0.44 um.
- DRC M4.b: three Via4 pads 0.6 um apart under a capacitor's bottom plate left 0.04 um notches. One
  Metal4 bar now covers the three vias.
- DRC V4.c1 and M4.c1: a capacitor's Metal4 line ended at its via. The line now runs 0.15 um past
  both ends.
- LVS: dn and rdn came out shorted to vss. A capacitor's bottom-plate line on Metal4 crossed the two
  Metal4 feeds that take dn and rdn from the sink rows down to their switches. The first capacitor
  column now starts over the spines, so its lines never reach the feeds, and the second column's
  lines keep out of the feeds' height.
- LVS: one capacitor's top plate was open once its island landed right of its spine. The line is
  now drawn between the two ends whichever way round they lie.
- Extraction: ck and ckb carried 91-95 fF when the clock-phase inverters stood in the pulse path's
  row and reached the switches through the spine. Beside the switches they carry 28-33 fF.
- Extraction: with the schematic's C1 (24 fF) and 7.5 kOhm degeneration the corrector at the slow
  corner ran vc to 0.90 V and missed by far (11.4 % duty error, corrector bench), and fast read
  1.52 %. The drawn wire was 2 to 4 times the estimated wire load on every node of the rising-edge
  path (dly 8-10 fF, rise 11-13 fF, out 12-16 fF), and with vc held at 0.8 V at slow the low time
  was 1144 ps against 901 ps on the schematic. Removing the extracted capacitance of one group of
  nodes at a time showed where it went: dly -171 ps, rise and riseb -211 ps, out, trigb and ns
  -151 ps. A channel pitch of 1.0 um in the pulse path's pair cut 1-4 fF a node. C1 is now 12 fF,
  the degeneration 6.3 kOhm, xmp_b1 4 um (its higher threshold lets rise leave early on C1's ramp)
  and the low-pulse generator's series pair 3 um. The extracted corrector then locked at vc
  0.60-0.62 V at slow and sf and 0.39 V at fast and fs.
- Extraction: the pump's balance point at slow moved from +1.1 % duty (schematic) to +1.6 %, found
  with vc held at 0.62 V and the clock's duty swept (pump current 1.80 and 0.42 uA at 49 and 51 %).
  The clock-phase inverters drive the drawn wire with slower edges, and the balance follows the
  difference of their rise and fall delays. They are now twice as wide, with the aligning pair
  scaled with them: 0.72 % at slow (corrector bench, extracted), 0.80 % in the core bench.

- The sign-off's two layout faults build pw_core in two copies at once, and one build stopped in
  the kit's PCell library with a missing file in /tmp: the library writes and deletes files of
  fixed names in the temporary folder while it loads. layout/pw_core.py now gives the library a
  temporary folder of its own for each build.
- Magic's extraction writes one device per gate finger, and a run's CPU is almost all the PSP
  model's evaluation, so the extracted pw_core (208 devices against 100 schematic instances) cost
  twice the schematic's run. The 1 um NMOS mirror went to 5 um fingers, the 2 um sink pair to
  5.25 um fingers and the PMOS source, replica source, diode and follower load to 16 um fingers:
  146 extracted devices. The kit's current per um grows with finger width (10 um NMOS fingers at
  L = 1 um carry 33 % more than 5 um ones, and 13.75 um fingers at 2 um 45 % more than 2.5 um
  ones, which took the replica amplifier out of its range), so the sink pair is 52.5 um, within
  2.2 % of its old current at all five corners. 32 um PMOS fingers break the latch-up rule LU.a.
  The 16 um row first lengthened the clock phases' stubs (ck 28.4 to 35.1 fF) and took the slow
  corner to 1.74 % duty error; each device now stands at its row's channel edge. One corrector
  run at typical takes 76.9 s of CPU against 121.6 s and one core run 73.0 s against 115.1 s
  (`signoff sim`, alone, with the shorter runs below).
- The corrector rang after its enable (extracted, typical: 69 % at the enable, 48.7 % at 200 ns,
  49.87 % at 300 ns, 49.72 % at the end), so its benches ran 450 and 500 ns. The replica's 4 pF
  went to ground, so rep followed a slew of vc only by unbalancing the replica source against its
  sink, and the pump's source carried the same error: the filter saw about -2 pF through the
  replica loop's lag, and halving the filter made the ring far worse. At the enable vbp also had
  to fall 0.4 V from vddr on 3.5 pF of gates from 15 uA (100-150 ns) while the sink came up in
  25 ns. The replica's capacitor now returns to vc, the pump's reference, replica and follower run
  while the corrector is disabled (pw_core draws 259 uA from vddr then, 115 uA before, at
  typical), idle's preset switches are 20/20 um and the filter is 1.95 pF. The loop settles
  without ring, within 1.5 % by 71-166 ns and within 0.08 % of its final duty by 147 ns (typical)
  to 286 ns (slow), so the corrector bench runs 350 ns, the core bench 340 ns and the model's
  corrector fit 300 ns. Duty error at input duty 50 % (corrector bench, extracted): 0.185 / 0.315 /
  0.345 % at typical / slow / fast against 0.284 / 0.811 / 0.097 %. The fast corner's rise comes
  with its lock at vc 0.37 V, where the replica and follower tails leave saturation (rep 9 mV off
  vc). The same design cut at 300, 320 and 450 ns read 0.422 / 0.363 / 0.267 % at slow, which set
  the 350 ns stop.

## Corrector's stuck-low latch

pw_core could latch with clk_adc low. When pw_rise's fixed low pulse on up2 fell inside a pw_fall
set pulse, M1 held state low against M2b, the pulse ended, and out stayed low. C1 then discharged
fully, rise stayed high on its feedback device, d2 low and up2 high, so nothing set out again and
nothing recharged C1. The pump ran vc to the rail, and only a disable cleared the state. The core
bench started in that state by `.ic` (benches/core_latch.sp: out, clk and C1 at 0, rise and vc at
vddr, up2 released, the enable high from the start) keeps clk below 1 uV through 340 ns at typical
with vc at 1.08 V, on the schematic and on the extraction of 09707b1 (`signoff sim
signoff/pw_core.toml core_latch`).

First attempt, taken out in 50b4de0: a set pulse that found rise high pulled a hold node low,
which recharged C1 through an 8 um PMOS pair until rise fell. It recovered within 0.64-1.34 input
cycles at every pw_core corner, but the sign-off run of 5adaeaa read duty_mismatch at 1.8905 %
against 1.4495 % before, and it was taken out on that figure.

Second attempt, kept: up2 is now released only once out is high. d2 became a NAND of d1 and out
(xmn_d2o in series, xmp_d2o in parallel), so a set pulse that overlaps up2 delays out's rising
edge instead of swallowing it, and the latched state cannot persist. Normal timing is unchanged,
since d2 is already high when rise fires. Three ways of feeding out's state back were drawn and
run on the core bench at typical, input duty 50 % (extracted):

| feedback | vc (V) | edge delay (ps) | duty error |
|---|---|---|---|
| none (09707b1) | 0.447 | 455.8 | 0.337 % |
| d1 from pw_ctrl's stateb in place of riseb | 0.423 | 470.5 | 0.410 % |
| d1 as a NOR of riseb and stateb | 0.428 | 471.4 | 0.385 % |
| d2 as a NAND of d1 and out (kept) | 0.449 | 460.1 | 0.452 % |

The stateb taps added about 5.7 fF to stateb and slowed both edges of out by 15 ps. The NAND on
out leaves riseb and stateb as they were, and out already runs past d2 on its track. On the
schematic the NAND moves the duty by 0.02 % (50.123 to 50.103 %). The size came from a sweep of
the pair on the schematic at ss, 1.14 V, started latched (a standalone deck, not kept):

| xmn_d2o / xmp_d2o width | first out edge | up2 released after out's edge, -40 / 125 C | rise to out, -40 C |
|---|---|---|---|
| 0.3 / 0.6 um | 0.41 ns | 395 / 425 ps | 247.6 ps |
| 0.5 / 1 um (kept) | 0.34 ns | 336 / 370 ps | 248.6 ps |
| 1 / 2 um | 0.28 ns | 301 / 329 ps | 250.9 ps |

At 0.5 um up2 is released well over half a period before the next set pulse, and out's edge
loses 1 ps against the narrowest pair.

Result on the extraction (core_latch, input duty 50 %, 500 ns, `signoff sim signoff/pw_core.toml
core_latch`):

| corner | first clk edge | duty error | settled |
|---|---|---|---|
| typ, 1.2 V, 27 C | 0.54 cycles | 0.457 % | 170.5 ns |
| ss, 1.14 V, 125 C | 0.74 cycles | 0.385 % | 314.7 ns |
| ff, 1.26 V, -40 C | 0.39 cycles | 0.210 % | 108.4 ns |
| sf, 1.14 V, -40 C | 0.62 cycles | 0.415 % | 198.6 ns |
| fs, 1.14 V, 125 C | 0.59 cycles | 0.016 % | 194.6 ns |

`signoff run signoff/pw_core.toml -j 2` on 349b1f5 (without ../shared/lock beside the tree, so
the lock check was not applied) ends SIGNOFF PASS: DRC, LVS and extraction clean, core_duty at
most 0.452 % over its 15 runs (0.510 % in the sign-off run of 86d764e), the three latched-start
rows as in the table, and the fault pw_rise_no_hold caught by latch_first_edge at all five
corners, where t_first finds no clk edge. The cycles count from the first input edge at 4 ns, and settling from 1 ns. From vc at the rail
the slow corner needs about 310 ns to walk vc down to 0.55 V, which set the bench's 500 ns.

The corrector bench without mismatch (`signoff sim signoff/copwcl.toml corrector`, extracted)
against the sign-off run of 86d764e, input duty 25 / 50 / 75 %:

| corner | duty error | settled | before |
|---|---|---|---|
| typical | 0.292 / 0.356 / 0.307 % | 103.5-105.5 ns | 0.384 / 0.294 / 0.229 %, 101.5-105.5 ns |
| slow | 0.639 / 0.571 / 0.609 % | 181.7-189.7 ns | 0.527 / 0.518 / 0.517 %, 173.7-177.7 ns |
| fast (duty 50 % only) | 0.239 % | 73.4 ns | 0.266 %, 73.4 ns |

Every figure moved by 0.12 % or less, about the bench's numerical spread, and duty_stretch at slow
stays missed as before.
At ff, 1.14 V, 125 C (benches/crossings.toml) the corrector on this block reads 1.726 % and never
settles, with vc at 0.243 V, rep 60 mV and idle 22 mV above it, against 2.16 % before. The hold
does not touch that miss, the replica amplifier's range at a low lock voltage, mended since (the
section on the corrector with fast transistors at 125 C).

duty_mismatch (`signoff sim signoff/copwcl.toml corrector --corner typ_1p20V_27C --at
duty_in=25,50,75 --samples 20`, extracted) reads 2.240 % at worst (input duty 25 %, sample 12),
with 9 of 60 values over 1.5 % and a sigma of 0.89-0.90 % at each input duty. To tell the hold
from the draw, samples 12 (duty 25 %) and 3 (duty 50 %) were run again from their own run folders
with xmn_d2o's and xmp_d2o's gates moved from out to vddr, which makes d2 a plain inverter again
with the same instances in the same order, so the same mismatch. They read 47.69 and 48.09 %
against 47.76 and 48.08 % with the hold, so the hold is not the cause. The kit draws its numbers
in instance order, and the two new devices reorder the extraction, so every sample is a new draw.
The block of 09707b1 at duty 25 % gave a sigma of 0.73 % and a worst of 1.490 % (sample 5) in
the same run of 20 samples. With a typical offset of about -0.35 % and a sigma of 0.7-0.9 %, a
worst of 60 samples within 1.5 % is a matter of the draw on either block, so the row is listed in
signoff/pending. The same reasoning may apply to the first attempt's 1.8905 %, whose same-draw
run was not made.

## Corrector with fast transistors at 125 C

With fast transistors and the fast corner's passives at 125 C the delay stage needs little
starving current, so the extracted corrector locked at vc 0.23-0.24 V (1.14 V) and 0.22 V
(1.26 V). That is below the range of the pump's replica amplifier and idle follower, both NMOS
pairs on NMOS tails. rep sat 60-69 mV and idle 22-28 mV above vc, and the duty read 51.73 % at
1.14 V and 52.46 % at 1.26 V for input duty 25, 50 and 75 %, never settling within 1.5 %
(corrector bench, extracted, `signoff sim` before the repair). The sign-off corners hold fast
transistors at -40 C only, and the crossing run had taken 1.14 V alone. The rows duty_fast_hot
and settle_fast_hot of signoff/copwcl.toml now hold both supplies at 125 C.

A DC sweep of the old pump at ff, 1.26 V, 125 C showed a second cause: rep stayed 43-69 mV above
vc from 0.2 to 0.8 V. The self-biased current doubles there, and the sink (2 um) and the fixed
current (1 um) drifted apart, so the amplifier's pair sat at a quarter of its tail.

Duty minus 50 % at input duty 50 %, from the corrector bench on the extracted block (`signoff
sim`, with `--at temp=125 --at vdd=...` for the cases off the sign-off corners) and, for sf and
fs, from pw_core's core bench:

| pump | tt, 1.2 V, 27 C | ss, 1.14 V, 125 C | ff, 1.26 V, -40 C | tt, 1.14 V, 125 C | tt, 1.26 V, 125 C | ss, 1.26 V, 125 C | ff, 1.14 V, 125 C | ff, 1.26 V, 125 C | sf, 1.14 V, -40 C | fs, 1.14 V, 125 C |
|---|---|---|---|---|---|---|---|---|---|---|
| before | +0.36 | +0.57 | +0.24 | +0.32 | +1.09 | +0.02 | +1.73 | +2.46 | not run | not run |
| 1 | -1.05 | +0.01 | -0.37 | -1.14 | -0.38 | -1.26 | +0.14 | +0.66 | not run | not run |
| 2 | -0.78 | +0.29 | -0.12 | -0.79 | -0.05 | -0.80 | +0.41 | +0.92 | +0.77 | -1.10 |
| 3 | -0.27 | +0.12 | +0.48 | +0.06 | +0.74 | -0.32 | +1.09 | +1.48 | +0.36 | -0.19 |
| 4 | -0.32 | +0.08 | +0.40 | 0.00 | +0.66 | -0.35 | +0.95 | +1.34 | +0.26 | -0.29 |
| 5, kept | -0.75 | -0.32 | -0.06 | -0.64 | +0.04 | -0.95 | +0.49 | +0.89 | +0.04 | -0.83 |

1. Both amplifiers doubled with PMOS pairs. The replica amplifier became two transconductors
   into vbp with no output at balance, an NMOS pair with a PMOS mirror and a PMOS pair turned
   through NMOS mirrors, since vbp lies above a PMOS pair's source at a low vc. The fixed current
   was cut from two of the sink's own fingers, with the source five times the diode, so the
   amplifier only corrects for drain voltage. A PMOS follower joined the NMOS follower on idle.
   rep came within 10-22 mV of vc at every lock and the fast, hot cases passed, but typical moved
   to -1.05 %. A pump-only bench with vc held and clk_adc at 50 % (not kept) split the move: the
   follower's change took every corner 0.3-1.1 % negative, since the old follower's own offset
   (idle about 8 mV above vc at typical) had been centring the lock. The new source, drawn as two
   parts of five fingers, had 45 % more drain junction; redrawn as five parts of two fingers it
   read the same within 0.02 %, so the junction was not the cause.
2. The NMOS follower's idle-side device 8 % narrower, so idle sat about 3 mV higher. On the
   pump-only bench each follower alone drifts from about +18 to -8 mV (NMOS) and +8 to -21 mV
   (PMOS) over vc 0.15 to 0.75 V at typical, since each pair's drains sit apart away from its own
   end. Channels three times as long, or twice the current, did not flatten it (a fifth less at
   best). A narrower fixed current that brought rep onto vc moved typical further negative
   (-0.15 % for -8 mV), and the idle capacitor at 1 or 4 pF shifted every corner alike by
   0.1-0.2 %. The core bench then put sf and fs 1.9 % apart.
3. ckb made two stages from clk_adc (an always-on gate, then its inverter) like ck. With ckb one
   inverter from clk_adc it switched about 20 ps before ck, and where one half of each transmission gate
   drops out (the PMOS at ff and fs, the NMOS at ss and sf, cold) only the other half's phase
   counts, so that skew moved the lock with the process corner. Other transmission-gate sizes (half
   size, or 3 um on either side) had moved sf and fs by 0.3 % at most on the pump-only bench. sf and
   fs came to 0.55 % apart, but ff, 1.26 V, 125 C rose to 1.48 %.
4. The PMOS replica pair at three times the current (19 uA at typical), since at a low vc the
   sink runs near triode and rep's offset there moves the lock most. rep fell from 21 to 13 mV
   above vc at ff, 1.26 V, 125 C, and that case to 1.34 %.
5. Kept: the NMOS follower's idle-side device 5 % wider than its vc side, so idle sits 4-6 mV
   lower, which centres the ten cases between -0.95 and +0.89 %. At input duty 25 and 75 % the
   new rows read within 0.03 % of duty 50 % (sign-off run of 79dfc91).

Started from its worst states on the pump-only bench (vc held at 0.3 V, clk_adc at 50 %, rep,
idle and vbp set by `.ic` to 0 or to vddr, schematic, not kept), the replica loop leaves the rail
at every corner run (tt, 27 C; ff, 1.26 V, 125 C; ss and sf at -40 C): rep comes from 0.5-0.75 V
off vc to within 60 mV of its settled offset in 60-140 ns, and in about 200 ns at ss, -40 C, since
the amplifiers slew vbp's 2.5 pF of gates with 3-19 uA of tail current. That is 30-100 clk_adc cycles, not a
few, but no state holds it. The whole corrector from vc at vddr with out stuck low is the core_latch
bench (first clk edge within 0.74 cycles, settled by 235 ns at the five pw_core corners).

## Corrector enable

- With creg enabled 60 ns before the corrector, vddr was still ramping (0.87 V at the slow corner) and
  the chain miscounted. The enable bench starts from a settled regulator, which is the state when the
  PLL is locked and the corrector is enabled.
- The enable bench found no operating point at the fast corner; a `.nodeset` of vddr at 0.92 vdd
  converges at every corner.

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
  by which time the drift is below 1 MHz. The gates' bias was later made four times faster
  (section "Oscillator and CML divider").

- The settling run's start came out 167 ps at slow and 446 ps at fast for 300. The placement
  assumed a divider period of 32 / f0, but the preset holds vctrl at the bias's vmid (0.521 V at
  fast), so the oscillator ran about 27 MHz off the fitted f0. The detector's enable is also
  retimed on the reference's falling edge, so the edge the bench aimed at was never compared.
  The bench now reads the divider's own period from two edges and aims at the first compared
  edge (299.7-300.1 ps at every corner).
- The behavioural divider's edge is no breakpoint for ngspice, so at fast the locked phase moved
  2.2 ps between a 20 ps and a 10 ps largest step. With trtol=1 the same pair moves 0.24-0.63 ps
  at every corner.
- The oscillator fit read its frequency from 12.5 to 19.5 ns, before the varactor gates and bias
  ladder settle, so it carried 25-37 MHz of start-up drift and the ten-cycle run's phase error
  ran from 44 to 334 ps. A 300 ns run now reads the settled levels of those nodes and of the
  tank, and every other oscillator run, the ten-cycle run among them, starts there by `.ic`
  (about 4 MHz left). The lock band moved from 7 to 6 at typical and from 9 to 8 at fast.
- Counted between the reference edges themselves, the ten-cycle run read one 33 at typical and
  fast. An oscillator edge sat 18 ps (typical) and 30 ps (fast) behind the first reference edge,
  and the phase moved 29 and 34 ps past it in lock. Every gate is now moved by one delay that
  puts the first gate midway between two oscillator edges. A slip of half an oscillator cycle
  (125 ps) still miscounts.
- The settling run was still moving by 14 ps (slow) and 3.6 ps (typical) across its last 64
  cycles at 2 us. The preset leaves the oscillator off frequency by the bias's vmid error, and the
  phase first swings to -460 ps (slow) before the tail follows the filter's zero. The run is now
  3 us long and prints lock_drift_ps, the move across the window.

- With the 300 ps step the ten-cycle run's phase moves 110-120 ps in ten cycles, so one shift of
  all reference gates would carry a gate across an oscillator edge. Each reference cycle now gets
  its own pair of gates, placed midway between two oscillator edges.
- The loop's crossover was 2.3-2.5 MHz at the measured Kvco (510-570 MHz/V at the lock bands
  against the planned 330), above the 2.2 MHz row. The filter went from 6.5 kOhm, 63 pF and 4.5 pF
  to 3.9 kOhm, 105 pF and 7.5 pF. R C1 stays at 410 ns, so the zero and the settling tail are
  unchanged, and the pump current with its offsets stays as it was. The model puts the crossover
  at 1.17-1.53 MHz with 56.6-58.7 degrees of margin over the corners.

- The bias block has a second, starved operating point at ss and 125 C with bcs passives (vmid
  0.21 V), found at the crossing corners. Taking the start-up's hold-off gate from vtop cured it in
  copies of the cells, but in the whole sign-off run the loop bench's ten-cycle run at typical then
  stopped with "timestep too small" right after its placement stop, at 26 ns and again at 24 ns
  with the stop moved to a quiet reference phase, while the same run with the old bias passed.
  The mend was taken back, and the starved state is listed in signoff/pending under `crossings`.

## Model and its measurements

- The step mode placed its first divider edge by secant steps whose correction had the wrong sign,
  with a tolerance of 0.1 fs that rounding never met, so it ran its 20 tries, diverged and went on
  silently. A 299.8 ps start read 128 ps and a 296.1 ps start 1922 ps. The loop bench's check of
  the first row against the asked start caught it. The sign is fixed, the tolerance is 1 fs, a
  failed placement is an error, and a test starts the step off lock with the first pump pulse
  ahead of the first divider edge.
- The step mode read every key of the parameter file, so the loop bench's file with only its lock
  band failed. It now reads one band's table and the pump, detector, filter and divider keys.
- The tone measurement of the pump bench removed a straight line before taking the tone, and a
  sine correlates with a ramp: over two periods it read 20.4 mV for 24 mV peak to peak. The line
  and the tone are now fitted together.
- The model had no bound on vctrl. In divider_limit_typ the pump ran on into a loop that could not
  lock and carried vctrl to 19.4 V by 40 us. The fit's pump part now holds the pump up and down
  into the filter alone and reads vctrl at 1.2000 V and 2.5 uV at typical (1.1400 V and 29.7 uV at
  slow, 1.2600 V and 2.5 uV at fast; `signoff sim` of the fit's pump part, schematic), so the pump
  reaches both supplies. The model holds vctrl at 0 V and vdd once it gets there and charges C1
  toward it through R, and the fit fails if the pump stops more than 10 mV short of either rail.

## Open rows

### lock_typical and lock_corners (largest phase error over the last 64 cycles, at most 20 ps, met at the fifth attempt)

Each attempt is a settling run of the loop bench (transistor detector, pump, filter, bias and
regulator around the fitted behavioural oscillator and dividers), 2 us from the preset with a phase
error of about 300 ps.

1. First-cut detector and pump: 22.3 ps at typical (bench loop). The loop locked with a static
   offset of about -25 ps and a +-5 ps wobble.
2. Detector with matched drivers, a reset RC and a dump follower in the pump: 85.8 ps at typical
   (settling run alone). The pump bench put the zero-charge phase within 9 ps, but in the loop the
   divider's slow edge (130 ps) made dn start 45 ps after up; the offset grew to -80 ps.
3. div4's output stage made an inv_4 (44 ps edges, 7 ps skew): 29.9 ps at typical, 34.6 ps at slow,
   15.4 ps at fast (settling runs alone, `scripts/loop.py --part settle`). The loop now settles fully
   (the C1 node is flat over the last 0.5 us) with a static offset of -26 ps at typical and -32 ps at
   slow. About 7 ps of it is the remaining up/dn turn-on skew and about 2.5 ps the up/dn current
   mismatch over the lock pulse; the rest is charge shared by the pump's switch nodes, whose dump
   node sits about 8 mV under vctrl.

The loop bench was then repaired without a circuit change: the start is placed at the first
compared reference edge, the oscillator fit starts from settled levels, and the settling run lasts
3 us and prints its drift. On the third attempt's circuit it reads 21.46 ps at typical (static
offset about -21 ps, settled to 0.19 ps across the window), 15.51 ps at slow and 14.31 ps at
fast (sign-off run of commit a70f409). The slow corner's 34.6 ps had been the unfinished tail of
a frequency step, since the preset holds vctrl at the bias's vmid and not at the lock voltage.

With the filter resized for the loop bandwidth (3.9 kOhm, 105 pF, 7.5 pF; not an attempt at these
rows) the settling runs read 20.37 ps at typical (offset about -20 ps), 14.63 ps at slow and
13.45 ps at fast (`signoff sim` runs of the loop bench). With the vmid follower doubled for
search_hold the sign-off run of d993b40 reads 20.24 / 14.59 / 13.45 ps.

After three attempts the rows stay pending with these figures. The next step is the pump's dump
follower offset and a detector whose up and dn paths see equal loads, checked by the settling run
rather than by the pump bench, whose held vctrl hid the offset.

4. The pump with its sink cascodes biased from a diode of their own, a 5.6 um sink mirror, two
   complementary dump followers and half-width cascodes with shared drains: 15.57 ps at typical
   with a static offset of -15.3 ps, and the model's settled offset -2.4 ps (loop bench, `signoff
   sim`, schematic). lock_typical is met. The phase error stays within 1 ps of its final mean
   from 1.86 us on. Fast reads 9.38 ps (offset -9.3 ps, 13.45 before), but slow reads 23.23 ps
   (14.59 before), with a static offset of -22.2 ps against the model's -9.0 ps and the error still
   moving 1.6 ps over the last 64 cycles, so lock_corners stays pending at slow. The pump bench at
   slow reads a static offset of -2.2 ps at 0.575 V with up and dn 3.4 % apart, and the lock pulse
   is about 645 ps wide there, so the rest of the offset comes from the detector and the dump
   node's dynamics in the loop, which the held-vctrl benches do not show.

With the oscillator's filtered tail and taps slow read 25.26 ps (loop bench at slow on 073cfca).
With creg's drive-mirror repair back in (ba634e9, which also lacks pw_rise's re-arm) it reads
31.61 ps, with a static offset of -30.4 ps against the model's -15.1 ps and the error still moving
2.1 ps over the last 64 cycles (`signoff sim` of the loop bench at slow, schematic). This is a
new figure on the same circuit of the detector and pump, not an attempt at the row. With the
oscillator's faster varactor gates as well (71fbc44) it reads 31.84 ps at slow, 12.20 ps at
typical and 7.07 ps at fast (`signoff sim`, schematic). The repair holds vddr at its 0.9 vddc
target, lower than before at slow, and div reaches the detector from div4's inv_4 on vddr, so
its edge is slower than the reference's from refbuf on vdda: the wide flag's sampling delays read
1.44 ns after ref and 1.60 ns after div. Driving the detector's div input from vdda, as the
reference is driven, is the next attempt; it changes the divider stand-ins of the pump,
pump_offset, detector and loop benches too.

5. div now reaches the detector through an inv_2 and an inv_4 on vdda after div4's inv_4 on vddr
   (top/pll.sp), so both detector inputs switch from vdda with sharp edges, and the stand-ins of
   the loop's settling run, the detector, pump and pump_offset benches and the model's detector,
   charge and divider fits carry the same two inverters. The settling run alone at slow with the
   change read 10.56 ps. The loop bench (`signoff sim` on c28e0a6, schematic, pw_core extracted)
   reads lock_error_ps 1.31 / 10.48 / 2.28 ps at typical / slow / fast, with static offsets of
   -0.8 / -8.9 / +2.3 ps (-12.0 / -30.4 / -7.1 ps before), and model_error_pct 16.5 / 12.6 /
   8.78 %. lock_typical and lock_corners are met. The pump_offset bench did not follow: with the
   two paths' delay trimmed out (tdiv -37 ps) it reads 50.2 ps at typical, 125 C, 1.14 V and
   0.85 V (45.0 ps before), since its figure is the pump's own charge at held vctrl at the
   window's ends. The jitter's edge source for div is still div4's own output stage, and the
   divider and enable benches still load div4 with a flip-flop's clock pin rather than the inv_2.
   Both were mended after it: the jitter estimate takes div's edge as div4's output stage, the
   inv_2 and the inv_4 (110, 38 and 43 fs at typical, against 123 fs for div4's stage alone before),
   and the two benches load div4 as top/pll.sp does (doc/long-runs.md).

6. The detector with flip-flops of its own (pfd_ff: a precharged node and a qb stage with a
   keeper, reset by one gate on both qb outputs, the gate drivers widened so they settle within the
   shorter pulse), on branch vco and not taken into this design. The detector bench there reads a
   lock pulse of 163.4-169.3 ps at typical, 223.5-230.5 at slow and 120.8-126.4 at fast, each at -40
   and 125 C, against 495 / 651 / 372 ps, and the charge against phase error is linear within
   4.65 % over +-20 ps (`signoff sim`, schematic). The settling run at slow on it reads
   lock_error_ps 24.07 with lock_drift_ps 1.63, settled to a static offset of -22.3 ps (-8.9 ps
   before), so lock_corners would miss at slow (loop bench at slow_1p14V_125C, schematic, pw_core
   extracted); typical and fast were not run. The shorter pulse did not cut the offset, because
   the new detector is unbalanced: with the edges aligned at its inputs the pump delivers 2.5 fC
   of net up charge at ss, 1.14 V, 125 C and vctrl 0.575 V (about 17 ps of the pump current),
   since the up switch's gate (upb) stays low longer than dn stays high. Weakening the last upb
   pull-down to 0.5 and 0.3 of its width moved that charge to 1.44 and -1.25 fC, and weakening
   dn's last pull-down moved it to 0.94 and -0.56 fC but widened dn to 249 and 280 ps (design
   runs of pfd and cp at held vctrl, schematic); neither was taken, since each slows a switch edge
   that must be complete within the lock pulse. The next step is to balance the two channels'
   pulse-width distortion at equal edges, judged by the aligned charge at every corner and then by
   the settling run.

### model_agreement (at most 20 % of the step, met over ten cycles on the first attempt, missed over 20)

The loop bench's first sign-off run read 10.9 % at typical, 9.7 % at fast and 28 % at slow, the
slow figure from the comparison with the settling run. There the preset leaves the oscillator
about 26 MHz off (vmid 0.62 V against a lock voltage of 0.575 V), so the phase first swings
negative. The transistor loop swings to -680 ps and the model to -615 ps, and the gap is largest
at cycle 45 (84 ps). The model's loop pulls in faster on that swing.

1. The charge the settling run put on the filter a cycle (C1 times the step of nz plus C2 times the
   step of vctrl, with the fitted capacitors), divided by the phase error, gave the pump's
   effective current: 117-120 uA against the model's 135 uA. A run of the detector and pump into a
   held vctrl read 125-127 uA from the charge's slope against phase error, 6-7 % below the DC
   sweep at every corner (pulse ratios up 0.940-0.942, dn 0.927-0.939). The model's fit now scales
   its DC tables by these ratios (scripts/fit.py, benches/fit_charge.sp). Replayed on the sign-off
   run's transistor records of commit cc4c5f8, the model reads 13.0 % at slow (settling 10.8 %,
   ten-cycle 13.0 %), 8.8 % at typical and 6.0 % at fast. The loop bench's own run at slow on
   the new fit (`signoff sim`, schematic) read 13.1 % (settling 10.8 %, ten-cycle 13.1 %), and
   the row is met. The two settled offsets now agree within 1.3 ps at slow (-14.8 ps model,
   -13.5 ps transistors). The pump itself still loses that 6-7 % a pulse; the loop's bandwidth
   and margin rows are fitted with it.
2. The run from lock made 20 cycles long at typical, at the found band 7 and with the band preset
   one up (`make loop-long` on commit 7f99517, schematic, pw_core extracted). Nothing in the model
   changed. The gap reads 20.1 % at the found band (16.6 % at cycle 10, largest at cycle 19) and
   28.9 % one band up (22.1 % at cycle 10, past 20 % from cycle 9). It grows by about 2 points a
   cycle at first because the model's f(vctrl), moved onto the 20 ns check point, runs about 3 MHz
   (4 MHz one band up) above the transistor oscillator in the run. The fit's osc_residual_mhz
   (-4.06 and -3.90 MHz) is of that size. Long runs, "Model against the run from lock over 20
   cycles", gives the gap cycle by cycle.
3. The model's curve moved by the fit's residual as well, so that it follows the settled
   oscillator rather than the 20 ns check point. Replayed with the model on the ten-cycle records
   of the loop bench's runs at slow and fast on 71fbc44 (`signoff sim`, schematic), the gap reads
   14.06 % at slow (10.73 % as run, residual -4.48 MHz) and 4.56 % at fast (7.87 %, residual
   -2.36 MHz). The residual does not explain the gap at every corner, so the change was not kept.

### search_hold (vctrl within 10 mV of vmid with the detector disabled, met on the second attempt)

The resized loop filter (C1 63 to 105 pF) took the slow corner from 3.74 mV to 11.53 mV (sign-off
run of commit d49807e; typical 0.13 mV, fast 0.91 mV). The bench starts both filter nodes at
0.575 V and presets them for 150 ns, while vmid is 0.62 V at slow. The preset is not an RC: the
filter drags vmid down and vmid's follower slews both back, and 150 ns no longer closes the gap.

1. Preset switches twice as wide (96 and 192 um) and vmid's follower tail doubled to 320 uA:
   3.58 mV at slow (`signoff sim` of the detector bench on a copy of the cells). vmid moved from
   0.62 to 0.59 V at slow with the stronger follower, which the loop and model benches would see.
   This was not committed, since no whole sign-off run could be made on it in this landing.
2. vmid was 10 mV short of its final value at the 150 ns release: the follower, not the switches
   (1.7 mV across them), was too slow for the 115 pF of C1 at slow. Every device of the follower
   (input pair, mirror and tail) was doubled, so its current densities and vmid stay where they
   were while its gm doubles. Run on the detector bench's disabled case alone, with the slow,
   typical and fast headers: 1.94 / 0.10 / 0.90 mV (slow / typical / fast), vmid 0.6216 / 0.5745 /
   0.5213 V as before. The cost is 160 uA more from vdda. The detector bench at slow
   (`signoff sim`) read 1.94 mV and the row is met. At the crossing of ss and -40 C it reads
   7.28 mV (17.5 before); at ss with bcs passives and 125 C the bias's starved state leaves 185 mV
   (listed under crossings).

### duty_mismatch (at most 1.5 %, met on the schematic at the second attempt, missed on the drawn block after three, met at the fourth)

Each attempt is the corrector bench with 20 fixed-seed mismatch samples at the typical corner
(`signoff sim signoff/copwcl.toml corrector --samples 20`, schematic).

1. The first combined pump (64/0.5 um sources, 40/1 um sinks, a 20 uA idle follower): worst of 20
   samples 1.54 / 1.60 / 1.54 % at input duty 25 / 50 / 75 % (sign-off run). The other nineteen
   samples stayed within 1.13 % at duty 50.
2. The worst sample (seed 6, 51.60 %) was traced to the pump's matched pairs by re-running with its
   drawn values on one group of devices at a time. The source pair alone moved the duty by +0.46 %
   and the sink pair by +0.53 %. The follower and the rest of the pump added less than 0.1 %. The
   kit also draws a 2 nm length error a device whatever its area, which is 0.4 % of current at
   L = 0.5 um.
   - Sources, replica source and diode went to 128/1 and 32/1 um (the same W/L), the sinks to
     55/2 um (2.75 times the area; at 2 um the width is 55, not 80, because the longer device
     carries more current per square than the 10/1 um reference).
   - The larger bias gates slowed the replica loop's start, so rep is now preset to vc while
     disabled and its capacitor is 4 pF to keep the loop damped.
   - The smaller static offset uncovered a switching offset. ck was made from the kit inverter's
     clkb and trailed ckb by 50-85 ps. Both phases now come from clk_adc inside the pump, about
     20 ps apart, and the clkb inverter and port are gone.
   - The idle follower runs at twice the current.

   Result: worst of 20 samples 1.22 / 1.32 / 1.25 % (sigma 0.37-0.40 %). The row is met. The
   typical offset rose to 0.60 %, which takes most of the margin, and the worst sample (seed 3)
   is now a 1.27 mV threshold difference in the sink pair. A whole-mirror length of 2 um was tried
   and dropped, since it stretched settling to 293 / 326 / 217 ns.

The row missed again once pw_core was drawn; that run was no attempt at the row, so the count of
attempts stays at two. On the extracted block (with C1, the degeneration, pw_rise's two devices and
the pump's clock-phase inverters resized for the drawn wire, see "pw_core layout and extraction")
the worst of 20 samples read 1.64 % at input duty 25 % (sample 3), with 3 of 60 values over 1.5 %, in
the sign-off run of 55a3f3d. Only sample 3 misses (1.64 / 1.61 / 1.56 % at input duty 25 / 50 /
75 %); the other 19 stay under 1.5 %. The typical offset fell to 0.36-0.48 %, so that sample's own
part grew, from about 0.7 to about 1.2 points. Its cause has not been traced yet, since this run is
the only one of the row on the drawn block.

3. Third attempt, on the drawn block. The runs were made with the corrector deck at the typical
   corner, input duty 50 %, on copies of `signoff sim`'s run folders, with the extracted netlist
   edited by hand: the corrector's devices (pump groups, delay path, the cells outside pw_core) were
   sorted into ten groups, and each group alone kept the
   kit's mismatch (mm_ok=1 on its instances, 0 on the rest).
   - The twelve switches of the pump and its replica (transmission gates of 4/0.13 and 2/0.13 um)
     carry the spread. With their mismatch alone, nine seeds gave sigma 0.59 % against 0.62 % for
     the whole block. The source pair, the sink pair and the delay path each moved one seed by
     0.09-0.13 %, and every other group by under 0.03 %.
   - The kit draws its random numbers in instance order, so a group alone does not reproduce its
     part of a whole sample; the split gives sizes, not a sum.
   - The extra spread of the drawn block is not the charge of the switch nodes: 40 fF more on up or
     on dn moved seed 1 by only 0.14 and 0.05 %.
   - In the edited netlist, switches four times wider cut seed 1's part from -0.97 to -0.17 % (twice
     as wide: -0.65 %) and moved the typical offset from -0.36 to -0.19 %. Four times wider with
     clock-phase inverters twice as wide gave +0.03 % at typical, +0.47 % at slow and +0.76 % at
     fast.
   - That change was drawn: switches of 16/0.13 um (PMOS) and 8/0.13 um (NMOS, both in four
     fingers), phase inverters of 8 and 16 um, aligning pair of 2 and 4 um. The block grew to
     119.8 x 115.5 um and passed DRC and LVS at once.
   - Result on its extraction (`signoff sim` of the corrector bench with the 30 ps step): worst of
     20 samples 1.51 % (sample 7, input duty 25 %), sigma about 0.5 %. The typical offset became
     +0.64 %, and slow and fast read 1.30-1.35 % at all three input duties, with settling at
     221-326 ns. The drawn wire on the wider clock phases and switches added about +0.6 to +0.9 %
     of offset that the edited netlist did not have.
   - The change was not kept. It still misses the row, and it leaves 0.14 % of margin on the duty
     row at two sign-off corners, where the design before it has about 0.7 %.

The row stays in signoff/pending. Its best figure is 1.51 % from the third attempt, which was not
kept. The design kept reads 1.64 / 1.46 / 1.46 % at input duty 25 / 50 / 75 % in the sign-off run
of d17f674 (the corrector bench at its 30 ps step), sample 3 at duty 25 % being the one value over. No fourth attempt is made until the rest of the IP is built.
The next step is known: wider switches, with the systematic offset of their drawn clock wiring
found and removed.

4. Fourth attempt, the redraw of pw_core in wider fingers with the replica's capacitor on vc and
   the pump's bias running while disabled (see "pw_core layout and extraction"). The switches are
   unchanged. On its extraction (`signoff sim signoff/copwcl.toml corrector --samples 20`, 350 ns
   bench) the worst of 20 samples reads 1.437 / 1.276 / 1.249 % at input duty 25 / 50 / 75 %
   (sample 13 each time, next 1.138 % at sample 3), none over 1.5 %, and the row is met. The
   kit's draws follow the extracted device list, which changed, so sample numbers do not map to
   the earlier runs. The typical offset fell to 0.10-0.51 % over the three input duties.

The block redrawn with up2's hold (see "Corrector's stuck-low latch") reads 2.240 % (input duty
25 %, sample 12), 9 of 60 values over 1.5 %, sigma 0.89-0.90 %. Same-draw runs with the hold
disabled read the same, so this is a new draw of the kit's mismatch, not the change. No attempt
at the row was made, and it stands in signoff/pending again.


With the pump's complementary amplifiers (sign-off run of 79dfc91) the row reads 3.454 % (input
duty 25 %, sample 19), with 17 of 60 values over 1.5 %, a mean of -0.92 to -0.96 % and a sigma
of 0.94-0.96 % at each input duty. The nominal lock at typical moved from +0.36 to -0.75 %, since
the pump now centres its lock between ff, 125 C and the other corners (the section on the
corrector with fast transistors at 125 C), and the new devices make a new draw. No attempt at
this row was made with the new pump.
### static_offset (net pump charge over the pump current with aligned edges, at most 10 ps)

The pump_offset bench holds vctrl at 0.30, 0.60 and 0.85 V at every corner, -40 and 125 C, 1.14 and
1.26 V. With the old pump it read up to 149.4 ps (ff, 1.14 V, 125 C, 0.85 V), and 197.3 ps where
bias was starved.

1. Sink cascodes from their own diode, a 4 um sink mirror, complementary dump followers: worst
   61.6 ps (ss, bcs, 1.14 V, 125 C, 0.85 V). Every 0.60 V figure came within 28 ps, but the ends did
   not, since the followers' error runs from about +7 mV at 0.30 V to -17 mV at 0.85 V.
2. A denser sink mirror (100 um / 4 um) and half-width source and sink cascodes with shared drains:
   worst 64.9 ps (ss, 1.14 V, 125 C, 0.30 V). Better at 0.85 V and worse at 0.30 V, where the denser
   sink leaves saturation (dn 144.5 uA against 149 uA for up at ff, 1.14 V, 125 C).
3. The sink mirror at 200 um / 5.6 um, between the two: worst 57.9 ps (ss, 1.14 V, 125 C, 0.30 V),
   the best of the three.

The row stays pending at 57.9 ps. A DC run of the followers alone holds dump 6-7 mV above vctrl at
0.30 V and 10-12 mV below it at 0.85 V at both ss, -40 C and ff, 125 C; doubling every length or
quartering the current moved this by under 1.5 mV, so the error comes from the input pair's and
the mirror's drain voltages, not from the output resistance. A follower whose input and mirror
drains sit at fixed voltages (two stages, or a complementary folded cascode compensated for the
2 pF dump capacitor) would remove it. At 125 C the lock pulse is also about 510 ps wide (pfd's
reset, 250 ps at 27 C), so each percent of up/dn mismatch costs about 5 ps there, and with 0.28 V
left at 1.14 V the sink at 0.30 V and the source at 0.85 V lose 2-3 % of their current.

### logic_bench (every logic case passes, met at the first attempt)

divider_limit_typ, a divider chain that counts 3.6 GHz whenever the oscillator runs above 4.1 GHz,
missed in the sign-off run of 86d764e. The search keeps band 6, as with a full-range chain, but
the loop overshoots past 4.1 GHz while it acquires, reads low and pumps vctrl up without end. The
controller had no limit on acquisition and lol only watches a locked loop, so neither cal_fail nor
lol rose within 40 us.

1. The sequencer now allows 1024 reference cycles (8.2 us) from cp_en to lock after a search. The
   logic bench's slowest lock after a search takes 351 cycles (coldstart_typ, 2.81 us), most of it
   the 256 quiet cycles that lock needs. At the limit it sets cal_fail and goes to FAIL, which stops
   the pump and presets the filter, as a search off target does. With band_ovr set there is no
   limit: bringup_band locks band 3 at the window's end and takes longer than the limit, and the
   host's own wait bounds it. divider_limit_typ now ends in cal_fail on band 6 with no lock, and
   the new case acquire_timeout reads cal_fail exactly 1024 cycles after cp_en and a lock on band 6
   after the host's new search (logic bench, `signoff sim` of the logic bench, 35 cases, 0 missed).
   The fault count_sync_no_falling, applied to a copy, misses window_sweep, divider_limit_slow and
   acquire_timeout, so the logic_bench row catches it again.

### osc_kvco_window (Kvco over 50 mV at each window end within 30 % of the band's mean, missed after three attempts)

Before the attempts the oscillator bench read 93.7 % at ss, 1.14 V, -40 C (slope at 0.85 V 21-55
MHz/V against a mean of 334-486 MHz/V) and 56.4 % at typical. A varactor slice's C falls over
vctrl = tap - Vth, and with the body on the substrate Vth rises by about 0.1 V at vctrl 0.85 V, so
at ss, -40 C even a gate at vdda leaves its transition near 0.6 V. A C(V) sweep of the 5u/0.25u
unit at 4 GHz put the gate drive at half C at 0.48 V at ss, -40 C and 0.30 V at ff, 125 C with the
body on vctrl. Each attempt was screened with a reduced copy of the oscillator bench (bands 0 and
15, vctrl 0.30, 0.35, 0.80 and 0.85 V) at ss, 1.14 V, -40 and 125 C, tt, 1.2 V, -40, 27 and 125 C
and ff, 1.26 V, -40 and 125 C.

1. Slices in isolated p-wells with body and deep n-well on vctrl, and slice 3's gates on vdda, with
   the old sizes: 30.9 % at ss, -40 C, 33.9 % at ss, 125 C and 39.1 % at typical, but 60.9 % at ff,
   125 C, where every transition moved up and the low end's slope fell to 0.48 of the mean.
2. The first attempt with the lower taps at 0.48 and 0.68 of vdda (from 0.58 and 0.77) and 13, 10
   and 20 units (from 11, 5 and 25), coupling capacitors scaled with them, and slice 3's filter at
   100 kOhm and 18 pF so its gate leakage stays within osc_taps at ff MOS, slow passives, 1.26 V,
   125 C (4.22 mV). On the full bench (`signoff sim` of the oscillator bench on 760884a of branch
   bias, schematic) it reads 31.2 % at ss, -40 C, 22.4 % at ss, 125 C, 13.9-19.7 % at typical over
   27, -40 and 125 C, 34.5 % at ff, -40 C and 11.2 % at ff, 125 C, and every other oscillator row
   holds there (overlap at least 88.8 MHz, fmax 4.118 GHz at the crossing corner against 4.1,
   stress at most 1.457 V, pushing 15.4 MHz/V at ss, -40 C against 2.0 before).
3. The second attempt with slice 3's coupling capacitors at 1.5 times the area: 30.9 % at ss, -40 C
   and 35.1 % at ff, -40 C (screen). The larger series capacitance raised slice 3's share at every
   corner.

The row stays pending, and the cell of the second attempt is not in this design. Its mean Kvco
falls from 334-548 to 234-384 MHz/V, which moves the loop's bandwidth and its settling at slow,
where lock_corners reads 9.81 ps against 10, and the loop, model and jitter benches have not been
run on it. Its fmax margin at the crossing corner is 18 MHz, and the tail-current sensitivity at
ss, -40 C rose from -0.28 to +5.6 MHz per 10 uA, so the phase noise there is likely worse. The
deep n-well's leakage also hangs on vctrl and has not been measured. What is left on that cell is
the top slice's transition moving from vctrl 0.67 V at ss, 1.14 V, -40 C to 0.89 V at ff, 1.26 V,
-40 C (0.12 V of it from the ratiometric tap, the rest from the threshold), and a ratio that rises
by about 0.17 from band 0 to band 15 as the swing falls from 0.31 to 0.21 V. A top tap that does
not rise with vdda above 1.14 V, or a swing equal in every band, would remove most of it.

### Budgets missed (no row of their own)

- vmid spans 0.521-0.621 V over the corners against about 15 mV that the drift budget allows: a
  MOS-only reference tracks the threshold voltage.
- The filter preset's time constant is 52-102 ns over the corners (72 ns typical, from the
  model bench's fit in the sign-off run of d993b40) against 50 ns; it was 101-197 ns before the
  vmid follower was doubled. It is not an RC: the filter drags vmid with it, and vmid's follower
  then pulls both back. The band search counts with the preset closed, and the cold start in the
  model includes it.
- The pfd's wide flag rises at a phase error of 160-320 ps (fit of the model bench), not about
  0.7 ns as planned. The sampler's clock (ref_d, div_d) rises slowly, so the master latch
  node recovers only part way before the latch closes. The detector rows (a 1 ns lead and lag
  raise it, aligned edges do not) still hold, and lock needs 256 quiet cycles of it, so the flag
  only trips earlier. The model and the logic bench take the measured thresholds.
- The oscillator's phase noise is -105.4 dBc/Hz at 1 MHz (estimate from the impulse sensitivity
  function and .noise, model bench at typical in the sign-off run of d993b40) against the -110 dBc/Hz budget. Most of it is the tail source's
  flicker noise, which reaches the phase through the ISF's DC term. The jitter row is still met
  (595 fs estimated against 1.5 ps, with the detector's and the sampling path's device noise in;
  sign-off run of d993b40).
- The model bench's 16-band table takes 14-20 minutes a corner against a 4 minute aim. The kit's
  transistor models cost about 8 s of CPU a point, and the bias block 40 % of that.
- Kvco varies -39 % to +31 % over the window at typical against +-30 %, and runs 379-527 MHz/V
  rather than about 330 MHz/V; the filter values were checked against the measured extremes (54-61
  degrees of phase margin).
- creg takes 1.0-1.3 mA of its own against 0.5 mW (0.98-1.39 mA after the drive-mirror repair).
- The corrector's duty error is 0.60 % at typical and 0.50 % at slow (input duty 25 %) against the
  0.5 % stretch aim, since the second mismatch attempt. Fast went from 0.56 to 0.13 %. The
  replica node sits about 8 mV under vc at typical, which is the likely cause.
  On the pw_core redrawn in wider fingers the worst is 0.510 % at typical, input duty 25 %
  (row duty_stretch, sign-off run of 3052358), against 0.81 % at slow on the block before it; fast
  rose from 0.10 to 0.35 %, with the replica and follower tails out of saturation at its lock of vc
  0.37 V. No attempt aimed at the stretch row itself.
