# Long runs

These runs are too long for CI or serve the design rather than the sign-off, so they are make
targets. Their results are recorded here with the run that made them. All are schematic ngspice
runs with the kit's models.

## Slice of the whole transistor loop (`make slice`)

The whole IP (every analog block as transistors, the sampling-switch load, the controller's levels
as sources) was simulated for 50 ns at the typical corner, at a 5 ps maximum step, with one ngspice
thread: 4.2 minutes, after a 4.7 minute oscillator fit (`make slice`). That is about 5 s of CPU
a nanosecond, and put a 2 us locking run near three hours a corner. The whole run below took
86.5 minutes on a less loaded machine, still over the 30 minutes a corner that the sign-off
allows, so the loop bench uses the specification's two-run form at every corner, the typical one
included.

## Bench minutes in the sign-off run

From the run folders of the whole sign-off run (`bash .ci/run` on a clean clone of commit
a70f409, 27 minutes on 8 cores), read as the span of each run folder's file times. The loop rows
come first in the locked table, so its three runs start at once.

| bench | runs | minutes a run | parts |
|---|---|---|---|
| loop | 3 | 19.7-21.8 | fit 5.1-5.7, settling (3 us) 10.4-11.2, ten cycles 4.2-4.9 |
| pump | 3 | 8.7-9.3 | oscillator fit, gain at the lock band, detector and pump in lock |
| enable | 3 | 2.7-3.3 | |
| detector | 3 | 2.8-2.9 | |
| divider | 3 | 2.2-2.5 | |
| oscillator | 3 | 1.5-1.6 | |
| corrector | 69 | 1.1-1.3 | 9 corner runs, 60 mismatch samples |
| regulator | 3 | 0.1 | |

## Whole transistor loop (`make loop-full`)

The whole transistor IP ran once at the typical corner from the preset band and vctrl, the
corrector enabled at 1 us, for 2 us (`make loop-full`, on the cells of commit 03b19cd, which has
the first corrector pump). It took 86.5 minutes on one core after a 1.9 minute oscillator fit, so
at 30 minutes a corner the sign-off keeps the two-run form.

| figure | value |
|---|---|
| lock band, fitted Kvco | 7, 560 MHz/V |
| start error at the detector | 360.1 ps |
| correction sign | +1 |
| lock_error_ps, last 64 reference cycles | 18.17 ps |
| count_error over the same cycles | 0 |
| power in lock, 1.2 V | 9.11 mW |
| clk_adc duty over the last 20 cycles | 50.34 % |

The 18.17 ps is not a settled figure. The phase error was still moving by 0.06 ps a cycle at the
end (-10.7 ps 70 cycles before, -18.2 ps at 2 us), on the time constant of the filter's zero
(R C1 is about 410 ns). Extrapolated on that time constant it ends near -22 ps, the static offset
that keeps lock_typical pending. The corrector's start moved the phase by about 19 ps at 1 us
(vddr droops and the dividers slow), which the loop took out within about 20 reference cycles. vctrl settled at 0.622 V where the fit put the lock at
0.561 V: the oscillator runs about 34 MHz slower once its varactor gates and bias ladder have
settled, as the ten-cycle run's drift showed. plots/lock_full.png shows the run.

## Supply sweep of the sampling path (`make supply-sweep`)

A DC sweep of vddc from 1.116 to 1.164 V at the slow corner (ss, 125 C), with creg making vddr
into a 1 kOhm path load; the stages run on a forced vddr for their own sensitivity
(`make supply-sweep`). creg follows vddc fully at DC (0.98 mV/mV), since its reference is
vddc low-passed.

| stage | delay (ps) | ps/mV on vddr | ps/mV on vddc through creg |
|---|---|---|---|
| cml2cmos | 264.8 | -0.494 | -0.484 |
| tspc_div2, first | 147.8 | -0.312 | -0.306 |
| tspc_div2, second | 191.8 | -0.416 | -0.407 |
| pw_fall | 152.8 | -0.362 | -0.355 |
| clkbuf | 321.8 | -0.699 | -0.685 |
| sum | 1079.0 | -2.28 | -2.24 |

pw_ctrl is not in the sweep, since its second input comes from pw_rise inside the corrector loop.
With creg's 14.0 dB rejection at 20 MHz at the slow corner (regulator bench), the path's sensitivity
at 20 MHz is about 0.45 ps/mV, or about 11 ps pp for the 24 mV pp of the ripple row. This is an
estimate from a DC sweep and a rejection figure, not the ripple row's measurement, which needs the
ripple bench.

## Device tables (`make tables`)

scripts/tables.py sweeps sg13_lv_nmos and sg13_lv_pmos (gm/ID, ID/W, fT, gm/gds against length)
and an inverter's delay against supply and load at the three corners, in about two minutes. At the
slow corner an inverter's d ln(t)/dV is -1.7 /V at 1.14 V and 20 fF, which sets the supply budget
above.
