# Long runs

These runs are too long for CI or serve the design rather than the sign-off, so they are make
targets. Their results are recorded here with the run that made them. All are schematic ngspice
runs with the kit's models.

## Slice of the whole transistor loop (`make slice`)

The whole IP (every analog block as transistors, the sampling-switch load, the controller's levels
as sources) was simulated for 50 ns at the typical corner, at a 5 ps maximum step, with one ngspice
thread: 4.2 minutes, after a 4.7 minute oscillator fit (`make slice`). That is about 5 s of CPU
a nanosecond, so a 2 us locking run takes close to three hours a corner. The loop bench therefore
uses the specification's two-run form at every corner, the typical one included.

The ten-cycle transistor run of the loop bench (126 ns) took 10.2 minutes at typical
(`scripts/loop.py --part ten` under `signoff sim`, the same deck the bench uses).

## Whole transistor loop (`make loop-full`)

Not run yet. It is the 2 us run from the preset with a 300 ps phase error, the corrector enabled at
1 us, at the typical corner; by the slice it needs about three hours on one core.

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
