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
                                  naglad_hold  --> source lines held at vdd while vdd rises
 iin --> naglad_logcomp --> naglad_ladder -----------------> naglad_out --> iout
         (EP input loop,    RS C1 L2 C3 L4 C5 L6             C7 RL expander,
          injection)        boost tap (v5, v7, iL6) ------>  output cascode
```

## Results

Every figure is from the schematic (no layout is drawn yet), from the
clean-clone CI run of commit 292231f (`.ci/run` with an empty HOME; `signoff
run signoff/naglad.toml` gave SIGNOFF OPEN, exit 0, in 41 minutes on 8
cores). Nominal means the corner without mismatch samples; tt is 27 °C and
3.3 V, slow is ss and wcs at −40 °C and 3.0 V, fast is ff and bcs at 125 °C
and 3.6 V (vce_max runs every corner at 3.6 V). `signoff/pending` lists every
open row with its reason.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| cutoff, code 0 (fc_low) | ≤ 30 MHz | 21.3 MHz | 17.5 MHz | 26.0 MHz |
| cutoff, code 8 | | 84.5 MHz | 69.5 MHz | 103.2 MHz |
| cutoff, code 15 (fc_high) | ≥ 100 MHz | 136.0 MHz | 111.4 MHz | 164.4 MHz |
| gain at 1 MHz, code 8 | ±1 dB | −0.44 dB | −0.56 dB | −0.13 dB |
| gain at 1 MHz, codes 0 / 15 | | −1.04 / −0.48 dB | −1.11 / −0.72 dB | −0.87 / −0.33 dB |
| gd_variation, codes 0 / 8 / 15 | ≤ 8 % | 4.55 / 5.21 / 5.63 % | 4.61 / 4.65 / 4.97 % | 4.31 / 6.12 / **9.50 %** |
| step_tt overshoot, code 8 | ≤ 5 % | 0.13 % | | |
| thd, 5 MHz, m = 0.5, code 8 | ≤ 1 % | 0.22 % | 0.18 % | 0.40 % |
| dynamic_range, code 8 | ≥ 45 dB | 48.3 dB | 47.4 dB | 49.3 dB |
| boost_max, codes 0 / 8 / 15 | 4.5 to 7.5 dB | 6.27 / 6.07 / 6.12 dB | 6.23 / 6.05 / 6.06 dB | 6.39 / 6.57 / 5.63 dB |
| vce_max at 3.6 V | ≤ 1.5 V | 1.30 V | 1.28 V | 1.498 V (2 mV of margin) |
| power, code 8, boost 3 | ≤ 50 mW | 37.5 mW | | |
| ref_loop_pm | ≥ 45° | 85.1° | 84.8° | 90.3° |
| in_loop_pm | ≥ 45° | 57.0° | 56.9° | 57.9° |
| ep_loop_pm | ≥ 45° | 69.0° | 70.3° | 68.5° |
| startup, 100 µs ramp | 0.9 to 1.1 | no figure: the ramp transient stops at 52.7 µs | stops at 45.0 µs | stops at 68.3 µs |

Under mismatch (12 fixed-seed samples, at −40 °C and 125 °C for the cutoff
rows) the filter does not hold: the gain spreads from −3.9 dB to +5.6 dB,
the cutoff at code 15 from 59 MHz to 192 MHz at tt, one thd sample at fast
reads 21 %, and at fast and −40 °C ten of twelve samples reach no operating
point (and one sample at slow, −40 °C, code 15). At slow and 125 °C the cutoff
at code 15 collapses to about 48 MHz in every sample. The gain spread comes
from HBT mismatch: the kit draws each npn13G2 instance's emitter area with a
10 % deviation whatever its Nx, so matched pairs built from two large
instances match poorly (design notes). These are open and listed in
`signoff/pending`.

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
| iin | regulated at vset (1.61 V at tt), below 20 Ω at low frequency (block testbench: 9 Ω at 1 MHz, 43 Ω at 20 MHz, code 8) | signal current from a DC-free source, peak below I_in0 |
| iout | hv NMOS drain, 1.5 V to vdd | I_out0 plus signal, sunk from the load |
| fc_code[3:0] (fc0 to fc3) | vddd logic | cutoff code, Io = 31.4 µA × (2.5 + code) at 27 °C |
| boost_code[1:0] (b0, b1) | vddd logic | boost ratio k = code/3 |

I_in0 and I_out0 are PTAT, 330 µA by design at 27 °C. The bench probe reads
I_in0 = 338.5 µA at tt, 239.0 µA at slow and 494.8 µA at fast (CI run above).
The output DC at code 8, boost code 0 is 323.8 µA at tt, 225.5 µA at slow and
492.9 µA at fast (hand-written operating-point decks of the current circuit),
so I_in0 and I_out0 range from about 225 µA to 495 µA over the corners.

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
