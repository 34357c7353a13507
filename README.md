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
clean-clone CI run of commit 771f030 (`.ci/run` with an empty HOME; `signoff
run signoff/naglad.toml` gave SIGNOFF OPEN, exit 0; the whole run took 43
minutes on 8 cores). Nominal means the corner without mismatch samples; tt is
27 °C and 3.3 V, slow is ss and wcs at −40 °C and 3.0 V, fast is ff and bcs at
125 °C and 3.6 V (vce_max runs every corner at 3.6 V). `signoff/pending` lists
every open row with its reason.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| cutoff, code 0 (fc_low) | ≤ 30 MHz | 22.1 MHz | 18.3 MHz | 27.0 MHz |
| cutoff, code 8 | | 90.2 MHz | 74.3 MHz | 110.2 MHz |
| cutoff, code 15 (fc_high) | ≥ 100 MHz | 147.5 MHz | 121.0 MHz | 176.3 MHz |
| gain at 1 MHz, code 8 | ±1 dB | −0.44 dB | −0.56 dB | −0.13 dB |
| gain at 1 MHz, codes 0 / 15 | | −1.04 / −0.48 dB | −1.11 / −0.72 dB | −0.87 / −0.33 dB |
| gd_variation, codes 0 / 8 / 15 | ≤ 8 % | 4.21 / 5.65 / 6.70 % | 4.30 / 4.93 / 5.59 % | 4.27 / 7.22 / **11.25 %** |
| step_tt overshoot, code 8 | ≤ 5 % | 2.17 % | | |
| thd, 5 MHz, m = 0.5, code 8 | ≤ 1 % | 0.22 % | 0.19 % | 0.40 % |
| dynamic_range, code 8 | ≥ 45 dB | 48.1 dB | 47.2 dB | 49.0 dB |
| boost_max, codes 0 / 8 / 15 | 4.5 to 7.5 dB | 6.69 / 6.79 / 7.04 dB | 6.67 / 6.78 / 6.98 dB | 6.82 / 7.35 / 6.47 dB |
| vce_max at 3.6 V | ≤ 1.5 V | 1.42 V | 1.34 V | 1.498 V (2 mV of margin) |
| power, code 8, boost 3 | ≤ 50 mW | 37.6 mW | | |
| ref_loop_pm | ≥ 45° | 85.1° | 84.8° | 90.3° |
| in_loop_pm | ≥ 45° | 57.9° | 57.8° | 59.0° |
| ep_loop_pm | ≥ 45° | 69.0° | 70.3° | 68.5° |
| ecell_loop_pm, codes 0 / 8 / 15 (own row) | ≥ 45° | 48.2 / 55.1 / 58.7° | 51.0 / 57.2 / 60.3° | 50.0 / 54.1 / 58.5° |
| tap_loop_pm, code 8, boost 3 (own row) | ≥ 45° | 60.1° | 61.3° | 59.4° |
| startup, 100 µs ramp | 0.9 to 1.1 | 1.0006 | 1.0006 | **no figure: the ramp transient stops at 110.8 µs** |

Under mismatch (12 fixed-seed samples, at −40 °C and 125 °C for the cutoff
rows, 8 for thd) the filter does not hold its cutoff and gain rows: the gain
spreads from −3.64 dB to +2.76 dB, the cutoff at code 0 reaches 39.1 MHz
(fast, 125 °C), the cutoff at code 15 falls to 75.8 MHz (tt, 125 °C), and at
fast and −40 °C no sample reaches an operating point within the bench's four
minutes. At slow and 125 °C the cutoff at code 15 collapses to 30 MHz to
39 MHz in every sample. THD holds under mismatch (0.56 % worst, fast). The
gain spread comes from HBT mismatch: the kit draws each npn13G2 instance's
emitter area with a 10 % deviation whatever its Nx, so matched pairs built
from two large instances match poorly (design notes). These are open and
listed in `signoff/pending`.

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
I_in0 = 338.5 µA at tt, 239.0 µA at slow and 494.7 µA at fast (CI run above).
The output DC at code 8, boost code 0 is 323.8 µA at tt, 225.5 µA at slow and
492.9 µA at fast (hand-written operating-point decks of the current circuit),
so I_in0 and I_out0 range from about 225 µA to 495 µA over the corners.

## Notes on the benches

Every whole-filter bench includes `benches/naglad_bench.inc`, which holds the
supplies, the code pins (static, through 1 kΩ), the AC-coupled Norton source of 20 kΩ and
0.3 pF, the 2 kΩ and 0.5 pF load, and two bias probes. The probes are one more
unit source on the fixed line (I_in0/8) and one more reference output cell,
and every bench script fails when the run log shows ngspice's transient
operating point or either probe is outside its live range. No bench sets a
nodeset or an initial condition. The noise bench senses the output current
and integrates its noise from 1 kHz to the output current's own −3 dB point,
with the bench's source and load resistors noiseless. The loops bench breaks
each loop at its pin pair on `naglad_core` with a 0 V probe and injects a
voltage and a current in turn (Middlebrook's method), so the DC stays that of
the closed loop. The cell_loops bench does the same for one E cell and the boost tap,
each on the filter's own reference, DAC and bias lines with its log-node
bases on r0, and gives the project's rows ecell_loop_pm and tap_loop_pm.

The startup bench ramps vdd from 0 V over 100 µs and simulates 300 µs from
zero (`uic`) in steps of at most 0.1 µs. It reads the reference current at the
DAC input at the end of the ramp over its settled value (ptat_ratio) and fails
unless the filter's output current at 300 µs is at least half its settled
value; the input coupling capacitor is still charging then, which holds it
near 0.7 to 0.8 of it. The power-on hold releases the fixed lines and then the
code lines some 3 µs to 70 µs after the supply stops rising, depending on the
corner. It acts on the supply's slope, so a slow ramp is not covered yet
(`signoff/pending`).
