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
 naglad_ref --> naglad_dac --+--> naglad_bias --> gate lines, r0, vrc, vfc, vcl, vcr
                                  naglad_por   --> source lines held at vdd below about 2.6 V
 iin --> naglad_logcomp --> naglad_ladder -----------------> naglad_out --> iout
         (EP input loop,    RS C1 L2 C3 L4 C5 L6             C7 RL expander,
          injection)        boost tap (v5, v7, iL6) ------>  output cascode
```

## Results

Every figure is from the schematic (no layout is drawn yet). The nominal
figures of the ac, step, thd, noise, boost, vce, vce_square and loops benches
are from `signoff sim` runs of this revision with every row's own points;
the others are from the
clean-clone CI run of commit c6078a2 (`.ci/run` with an empty HOME; it took
37.2 minutes on 8 cores and 279 CPU-minutes, and `signoff run
signoff/naglad.toml` ended SIGNOFF OPEN: every failing item is in
`signoff/pending`), unless the text names another run. Nominal means the
corner without mismatch samples; tt is 27 °C and 3.3 V, slow is ss and wcs at
−40 °C and 3.0 V, fast is ff and bcs at 125 °C and 3.6 V (vce_max runs every
corner at 3.6 V). Cutoff and gain
are those of the output current at iout over the source current. The group
delay is that of the output current over the current that enters iin, read
from 1 kHz. `signoff/pending` lists every open row with its reason.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| cutoff, code 0 (fc_low) | ≤ 30 MHz | 21.2 MHz | 17.5 MHz | 26.2 MHz |
| cutoff, code 8 | | 84.9 MHz | 73.1 MHz | 102.5 MHz |
| cutoff, code 15 (fc_high) | ≥ 100 MHz | 138.2 MHz | 118.2 MHz | 166.4 MHz |
| gain at 1 MHz, code 8 | ±1 dB | −0.07 dB | −0.18 dB | +0.10 dB |
| gain at 1 MHz, codes 0 / 15 | | −0.85 / +0.16 dB | −0.89 / −0.06 dB | −0.80 / +0.66 dB |
| gd_variation, codes 0 / 8 / 15 | ≤ 8 % | 2.62 / 4.49 / 5.82 % | 3.09 / 3.73 / 4.62 % | 3.02 / 5.73 / 7.96 % |
| gd_variation_ranges, worst of codes 0 / 8 / 15 at 3.0 and 3.6 V, −40 and 125 °C (own row) | ≤ 8 % | **9.67 %** | **8.86 %** | **9.91 %** |
| step_tt overshoot, code 8 | ≤ 5 % | 2.78 % | | |
| thd, 5 MHz, m = 0.5, code 8 | ≤ 1 % | 0.186 % | 0.156 % | 0.281 % |
| thd_stretch (stretch row) | ≤ 0.5 % | 0.186 % | 0.156 % | 0.281 % |
| dynamic_range, code 8 | ≥ 45 dB | 48.8 dB | 47.7 dB | 49.8 dB |
| dynamic_range_stretch (stretch row) | ≥ 50 dB | **48.8 dB** | **47.7 dB** | **49.8 dB** |
| boost_max, codes 0 / 8 / 15 | 4.5 to 7.5 dB | 6.42 / 6.13 / 5.94 dB | 6.41 / 6.45 / 6.23 dB | 6.58 / 6.09 / 5.88 dB |
| vce_max at 3.6 V | ≤ 1.5 V | 1.328 V | 1.455 V | 1.429 V |
| vce_square_boost0, square wave at boost code 0, codes 8 and 15, 3.6 V, −40 and 125 °C (own row) | ≤ 1.5 V | 1.466 V | 1.456 V | 1.454 V |
| power, code 8, boost 3 | ≤ 50 mW | 43.1 mW | | |
| ref_loop_pm | ≥ 45° | 85.1° | 84.8° | 90.3° |
| in_loop_pm | ≥ 45° | 55.3° | 55.7° | 55.0° |
| in_loop_pm_codes, codes 0 / 8 / 15 (own row) | ≥ 45° | 62.5 / 55.3 / 49.1° | 62.8 / 55.7 / 49.6° | 62.3 / 55.0 / 48.5° |
| ep_loop_pm | ≥ 45° | 71.0° | 72.1° | 70.4° |
| in_ve_loop_pm (own row) | ≥ 45° | 62.1° | 61.7° | 62.3° |
| ecell_loop_pm, codes 0 / 8 / 15 (own row) | ≥ 45° | 73.8 / 56.3 / 46.9° | 74.1 / 57.3 / 48.3° | 79.5 / 57.3 / 45.9° |
| tap_loop_pm, code 8, boost 3 (own row) | ≥ 45° | 70.0° | 70.9° | 70.1° |
| por_release, 12 samples, −40 °C and 125 °C (own row) | ≤ 2.8 V | 2.684 V | 2.701 V | 2.678 V |
| startup (ptat_ratio), 100 µs ramp | 0.9 to 1.1 | 1.027 | 1.016 | 1.043 |
| startup_slow, −40 °C and 125 °C (own row) | ≤ 2 % | | **no figure** | **no figure** |

Over the supply and temperature ends (the runs of gd_variation_ranges) the
cutoff at code 0 stays within
20.99 to 21.43 MHz at tt, 17.30 to 17.54 MHz at slow and 25.87 to 26.63 MHz
at fast, and the one at code 15 within 135.6 to 144.1 MHz, 112.3 to
118.2 MHz and 166.4 to 178.8 MHz. gd_variation_ranges holds at 33 of its
36 points and misses at code 15, 3.0 V and 125 °C at every corner, where
the level chain runs out of headroom and r0 stands 0.14 V low (design
notes). The
figures are of the output current at iout: the pole of the load's own
resistance and capacitance comes on top of them.

vce_max meets its row but not the 100 mV margin the design aims for at slow
(the compressor's xqa1 on the square wave's edge) and fast (an E-cell
reference on that edge); see the design notes. vce_square_boost0 misses
that margin at every corner, at the same devices (xqa1 at −40 °C, an
E-cell reference at 125 °C). por_release spans
2.517 V to 2.701 V over its 72 samples. The startup bench passes at every
corner, with the output current at 200 µs at 0.71 to 0.83 of its settled
value, and takes 4.5 to 7.4 minutes of its 12. Every 10 ms ramp of
startup_slow stopped with "timestep too small" (design notes, Power-on and
the code-line release).

Under mismatch (12 fixed-seed samples, at −40 °C and 125 °C for the cutoff
rows, 8 for thd) some samples reach no operating point within their bench's
time: 2 of 72 for fc_low, 4 of 72 for fc_high, 4 of 36 for gain and 4 of 24
for thd (clean-clone run of a00a796). Of those that do, the gain spreads
from −2.41 dB to +3.69 dB (22 of 32 outside ±1 dB), the cutoff at code 0
reaches 34.1 MHz (11 of 70 above 30 MHz), the one at code 15 spans 98.2 to
222.6 MHz (one sample, slow at −40 °C, under 100 MHz), and THD 0.028 % to
0.393 %. The group-delay variation of the same ac samples (the cutoff and
gain rows' 170 runs that give a value) spans 5.14 % to 76.2 %, 30 of them
within 8 % (median 16.8 %): under mismatch the delay is far from flat,
although the nominal corners hold 8 % but at code 15, 3.0 V and 125 °C.
These are the draws of every revision since f306e76: the kit
draws each instance's mismatch in netlist order, so the boost tap's bleed
device shifted the draws of the devices after it. The circuit without the
bleed, with an inert device of its size in its place, gives the same gain
to 1 mdB at 11 of the 12 tt samples (the twelfth found no operating point
in its time). The gain spread comes from HBT mismatch: the kit draws
each npn13G2 instance's emitter area with a 10 % deviation whatever its Nx,
so matched pairs built from two large instances match poorly (design
notes). A second draw of 12 samples at tt, code 8 (`signoff sim --seed 2`, on
the circuit of c6078a2) put 7 of 12 outside ±1 dB. These rows are open and listed in `signoff/pending`.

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
`doc/ac_tt_code8.png` is that plot from `make demo` in a fresh clone of
commit c965d2f (schematic, tt, code 8: 84.7 MHz, 4.49 % group-delay variation
from 1 kHz; `make demo` took 2.9 minutes there, with an empty HOME and no venv
on PATH). The magnitude is that of the output current over the source
current, the delay that over the current that enters iin.

Run the tests (pytest, then `signoff run signoff/naglad.toml`):

    make test

`.ci/run` installs what the tests use (python3-venv where it is missing, and
the Python packages pinned in `requirements.txt`) and calls `make test`.

## Ports

| port | level | use |
|---|---|---|
| vdd, vss | 3.0 to 3.6 V | analog supply |
| vddd | 1.08 to 1.32 V | code pin level |
| iin | regulated at vset (1.61 V at tt), below 20 Ω at low frequency (block testbench: 9 Ω at 1 MHz, 43 Ω at 20 MHz, code 8) | signal current from a DC-free source, peak below 0.9 I_in0, the amplitude of the vce bench's square wave with 1 ns edges; a larger square input drives the input device xqin past the specification's 1.5 V of VCE |
| iout | hv NMOS drain, 1.5 V to vdd | I_out0 plus signal, sunk from the load. The cutoff, gain and group-delay figures above are of this current; the pole of the load's own resistance and capacitance comes on top of them (near 159 MHz for the benches' 2 kΩ with 0.5 pF, which takes the code-15 cutoff read across that load lower) |
| fc_code[3:0] (fc0 to fc3) | vddd logic | cutoff code, Io = 31.4 µA × (2.5 + code) at 27 °C. Set the code before the signal: a step of the code while running is not supported, and a step from 0 to 15 at tt (pins through 1 kΩ, 1 ns edges) was seen in a hand run to leave the output oscillating near full scale for microseconds (no bench of the project runs it yet) |
| boost_code[1:0] (b0, b1) | vddd logic | boost ratio k = code/3 |

I_in0 and I_out0 are PTAT, 330 µA by design at 27 °C. The bench probe reads
I_in0 = 342.3 µA at tt, 241.5 µA at slow and 501.0 µA at fast (CI run above).
The output DC at code 8, boost code 0 is 341.2 µA at tt, 237.7 µA at slow and
510.2 µA at fast (hand-written operating-point decks of the current circuit),
so I_in0 and I_out0 range from about 238 µA to 510 µA over the corners.

## Notes on the benches

Every whole-filter bench includes `benches/naglad_bench.inc`, which holds the
supplies, the code pins (static, through 1 kΩ), the AC-coupled Norton source of 20 kΩ and
0.3 pF, the 2 kΩ and 0.5 pF load, and two bias probes. The probes are one more
unit source on the fixed line (I_in0/8) and one more reference output cell,
and every bench script fails when the run log shows ngspice's transient
operating point or either probe is outside its live range. No bench sets a
nodeset or an initial condition. A 0 V source after the coupling capacitor
senses the current that enters iin. The ac bench sweeps from 1 kHz to
1 GHz at 200 points a decade; it reads cutoff and gain from the output
current over the source current, and the group delay from the output
current over the current that enters iin, because the coupling capacitor's
own delay at 1 kHz is about a thousand times the filter's. The noise bench senses the output current
and integrates its noise from 1 kHz to the output current's own −3 dB point,
with the bench's source and load resistors noiseless. The loops bench breaks
each loop at its pin pair on `naglad_core` with a 0 V probe and injects a
voltage and a current in turn (Middlebrook's method), so the DC stays that of
the closed loop. The cell_loops bench does the same for one E cell and the boost tap,
each on the filter's own reference, DAC and bias lines with its log-node
bases on r0, and gives the project's rows ecell_loop_pm and tap_loop_pm.

The startup bench settles the operating point at full supply, then ramps vdd
from 0 V over 100 µs and simulates 200 µs from zero (`uic`) in steps of at
most 0.1 µs. ptat_ratio is the reference core's ΔVBE over VT·ln 8 at the end
of the ramp; io_ratio, the reference current at the DAC input at the end of
the ramp over its settled value, is the second figure. The run fails when
I_in0 or the output current at 200 µs is outside half to twice its settled
value. The startup_slow bench ramps vdd over 10 ms
with a 1 µs step limit, then starts from every node at zero at a constant
3.0 V, and its row asks I_in0 within 2 % of its settled value after each.
The por bench runs the power-on detector alone on a rising and falling
supply and prints its release and re-hold levels and the lines' release
times.

The headroom bench is a design record with no row: one whole-filter
operating point (code 15 unless a run sets another) with every MOS's ids,
vds, vdss and vgs saved through `benches/headroom_saves.inc` (generated by
`python3 -m naglad.headroom saves`; a test fails when it is stale) and one
probe unit on each source line. Its script prints every block whose worst
device is past its limit; `python3 -m naglad.headroom table RUN RUN` writes
the headroom table of the design notes from two runs.
