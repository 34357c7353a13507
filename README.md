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

RESULTS_TABLE

## Tools

The project needs `signoff`, the sign-off command installed on this machine,
together with ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item is on the list in `signoff/pending`, which CI prints.

## Use

On a fresh machine, run the whole filter at typical (code 8), which prints the
cutoff, gain and THD and writes the AC plot to `doc/ac.png`:

    make demo

Run the tests (pytest, then `signoff run signoff/naglad.toml`):

    make test

`.ci/run` installs what the tests use and calls `make test`.
