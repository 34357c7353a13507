# Naglad

Naglad is a seventh-order, linear-phase, current-mode log-domain lowpass filter
on IHP SG13G2 for the receive path of an automotive LiDAR chip. It sits between
the transimpedance stage and the ADC. It simulates a 0.05° equiripple-phase LC
ladder element by element with npn13G2 exponential cells, tunes its cutoff
from a PTAT-fed 4-bit current DAC, and adds 0 to 6 dB of boost at cutoff from a
feedforward tap that leaves the group delay flat.

```
             fc_code[3:0] boost_code[1:0]
                    |        |
 naglad_ref --> naglad_dac --+--> naglad_bias --> gate lines, r0, vcr
 iin --> naglad_logcomp --> naglad_ladder -----------------> naglad_out --> iout
         (EP input loop,    RS C1 L2 C3 L4 C5 L6             C7 RL expander,
          injection)        boost tap (v5, v7, iL6) ------>  output cascode
```

## Results

Figures are from the schematic (no layout is drawn yet). The tt column at
code 8 comes from one run each of
`signoff sim signoff/naglad.toml BENCH --corner tt --at code=8 --samples 0`.
The other tt and fast figures come from hand-written whole-filter decks run
while designing (operating point and a 50-points-a-decade ac sweep), before
the last two changes to the bias chain, and are marked "dev". At the slow
corner the whole filter reaches no operating point of its own, so no row has
a figure there. `signoff/pending` lists every open row with its reason.

| row | limit | tt | fast | slow |
|---|---|---|---|---|
| fc_low (code 0) | ≤ 30 MHz | 21.8 MHz (dev) | 26.7 MHz (dev) | no operating point |
| cutoff, code 8 | | 82.9 MHz | 101.6 MHz (dev) | no operating point |
| fc_high (code 15) | ≥ 100 MHz | 134.9 MHz (dev) | not run on this revision | no operating point |
| gain (1 MHz, code 8) | ±1 dB | −0.26 dB | +0.13 dB (dev) | no operating point |
| gain, code 0 / code 15 | | −0.93 / −0.17 dB (dev) | −0.73 dB / not run (dev) | no operating point |
| gd_variation (code 8) | ≤ 8 % | 7.12 % | not run | no operating point |
| step_tt overshoot (code 8) | ≤ 5 % | 0.009 % | | |
| thd (5 MHz, m = 0.5, code 8) | ≤ 1 % | 0.21 % | not run | no operating point |
| dynamic_range (code 8) | ≥ 45 dB | 48.2 dB | not run | no operating point |
| boost_max (code 8) | 6 ± 1.5 dB | 5.78 dB | not run | no operating point |
| power (code 8, boost 3) | ≤ 50 mW | 37.8 mW | | |
| ref_loop_pm | ≥ 45° | 85.1° | not run | no operating point |
| in_loop_pm | ≥ 45° | 57.2° | not run | no operating point |
| ep_loop_pm | ≥ 45° | 69.2° | not run | no operating point |
| startup (100 µs ramp) | 0.9 to 1.1 | no figure: the ramp stops at 52.8 µs | | |

The last clean-clone CI run and its duration are given in the closing notes
of the work that landed it; `signoff run signoff/naglad.toml` runs every row
at every corner with its mismatch samples.

## Tools

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item is on the list in `signoff/pending`, which CI prints.

## Use

On a fresh machine, run the whole filter at typical (code 8), which prints the
cutoff, gain and THD:

    make demo

It also writes the magnitude and group-delay plot `build/ac_tt_code8.png`.

Run the tests (pytest, then `signoff run signoff/naglad.toml`):

    make test

`.ci/run` installs what the tests use (python3-venv where it is missing, and
the Python packages pinned in `requirements.txt`) and calls `make test`.

## Ports

| port | level | use |
|---|---|---|
| vdd, vss | 3.0 to 3.6 V | analog supply |
| vddd | 1.08 to 1.32 V | code pin level |
| iin | regulated at vset (1.57 V at tt), below 20 Ω at low frequency (block testbench: 9 Ω at 1 MHz, 43 Ω at 20 MHz, code 8) | signal current from a DC-free source, peak below I_in0 |
| iout | hv NMOS drain, 1.5 V to vdd | I_out0 plus signal, sunk from the load |
| fc_code[3:0] (fc0 to fc3) | vddd logic | cutoff code, Io = 31.4 µA × (2.5 + code) at 27 °C |
| boost_code[1:0] (b0, b1) | vddd logic | boost ratio k = code/3 |

I_in0 and I_out0 are PTAT, 330 µA by design at 27 °C. The bench probe reads
I_in0 = 338.5 µA at tt, and the output DC at code 8 is 328 µA at tt and 509 µA
at fast (dev runs). Their values at the slow corner, and so the minimum over
corners, are not measured yet, because the slow corner has no operating point.

## Notes on the benches

Every bench includes `benches/naglad_bench.inc`, which holds the supplies, the
code pins (static, through 1 kΩ), the AC-coupled Norton source of 20 kΩ and
0.3 pF, the 2 kΩ and 0.5 pF load, and two bias probes. The probes are one more
unit source on the fixed line (I_in0/8) and one more reference output cell,
and every bench script fails when the run log shows ngspice's transient
operating point or either probe is outside its live range. No bench sets a
nodeset or an initial condition. The noise bench senses the output current
and integrates its noise from 1 kHz to the output current's own −3 dB point,
with the bench's source and load resistors noiseless. The loops bench breaks
each loop at its pin pair on `naglad_core` with a 0 V probe and injects a
voltage and a current in turn (Middlebrook's method), so the DC stays that of
the closed loop.
