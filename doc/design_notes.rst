Design notes
============

Each entry is a failure met while designing, with its cause and its fix.
Figures are from schematic runs at the typical corner unless an entry says
otherwise.

Compressor peaking raised the step overshoot
--------------------------------------------

With the input loop's zero near 85 MHz, the compressor's current transfer
peaked by 1.6 dB at 125 MHz. The whole filter cut off at 102 MHz instead of
86 MHz and overshot a step by 7.4 %, against the 5 % of step_tt. The zero was
moved to about 21 MHz (9.6 pF, and 2.4 pF on the input node). The peaking fell
to 0.25 dB and the overshoot to 3.1 %. The loop keeps 64° of phase margin, but
the input resistance at 20 MHz rose from 26 Ω to 71 Ω.

Operating point of the whole filter
-----------------------------------

Every block converged alone, and the whole filter did not. Newton steps
dropped the reference into its zero-current state and the HBT thermal nodes
went to NaN. Turning self-heating off did not help. A guess for the
block-level nets, the loop nodes and the reference's cascode nodes did, but
only when the guess for iin and the collector rail starts 60 mV below the
solution. The guess is interpolated in the code. It still fails at code 0 and
at boost code 3, so those rows give no figure yet.

Tap HBTs at zero current
------------------------

At boost code 0 the tap cell's HBTs carried no current, and the simulator's
self-heating model stalled there. A 0.4 µA trickle into the tap's loop node
keeps them biased, which leaves k near 0.018 (about 0.1 dB at cutoff).

Follower emitter count in the output section
--------------------------------------------

The L6 source follower in naglad_out was drawn with four emitters against the
ladder's Nx=2 up-shift diodes, which would have doubled the L6-to-C7 term.
It now has eight, like the ladder's followers.

The entries below come from the second revision. Unless an entry says
otherwise, its runs are whole-filter operating points at tt, code 8, from hand
decks with the kit's tt header, or ``signoff sim`` runs where named.

Reference filter bypass stalled the whole filter's operating point
------------------------------------------------------------------

With the new reference (rhigh filter near 400 Hz, a settling detector and an
NMOS plus PMOS bypass), the whole filter failed gmin stepping, source stepping
and the transient fallback. The same filter with the first-cut reference
converged. Removing the detector and both switches converged, as did the
detector with only the NMOS switch. The PMOS switch, whose gate is the
detector's slowly rising node, was removed. The NMOS switch alone conducts at
every supply during a ramp, so start-up keeps its bypass.

Collector-cascode gate line stopped convergence
-----------------------------------------------

The E-cell and tap reference cascodes first took their gate from a generated
line (vcc, a cascode VGS above a PTAT drop, or a VBE below vcg), which gives
every reference 0.5 V at every temperature. With any such line the whole
filter reached no operating point, although the bias block alone converged.
A DC sweep of an ideal gate source from 1.57 V to 2.09 V did converge, so the
failure is in Newton's path through the weak line, not in the circuit's
solution. The cascode gates now sit on the collector rail vcr. With a 20 µm
cascode the references saturated at code 15 (VCE 0.08 V at tt and 0.04 V at
fast, gain -3.4 dB and -32 dB). With the first level chain an 80 µm cascode
stopped convergence at tt and a 40 µm one converged, which showed how narrow
the convergence was before the chain was lowered (next entry).

Slow corner had no operating point
----------------------------------

At ss, wcs, 3.0 V and -40 °C every whole-filter run fell back to the
transient operating point after about 7 minutes, and so did tt at 3.0 V and
tt at -40 °C, while ss and wcs at 27 °C and 3.3 V converged. DC sweeps of vdd
from 3.3 V to 2.9 V and of the temperature from 27 °C to -45 °C, continued
from the converged tt point, went through smoothly, so a solution existed
and Newton did not find it from zero. Along the vdd sweep r0 fell 74 mV,
because the level chain's top (ilvl, 2.63 V at 3.0 V) left the reference's
cascoded output cell too little headroom. The chain's replica and the r0
follower were long (2 µm) hv NMOS with a 1.15 V gate-source drop. A 20 µm by
1 µm replica with an 840 µm by 1 µm follower, and the quiet followers scaled
alike, lowered the chain by about 0.15 V. After that every whole-filter run
tried converged from zero by gmin stepping: tt, slow and fast at codes 0, 8
and 15, and boost code 3 at code 8.

With the lower chain the collector rail also came down, and the E-cell
references saturated again at code 15 (VCE 0.07 to 0.09 V, gain -2.6 dB at
tt and -11 dB at fast). 80 µm cascodes hold them at 0.23 V at tt, code 15,
and the gain there is -0.39 dB. A 32 kΩ shift with a 1200 µm rail follower
raised them further but stopped convergence at slow, and an npn cascode on
the rail stopped convergence everywhere, so neither was kept.

Supply ramp stops near 1.7 V
----------------------------

Failure: the 100 µs supply-ramp transient of the whole filter stopped at
52.8 µs (vdd = 1.74 V, tt, code 8) with "timestep too small"; the named
instance moved between xout.xrq3, xref.xq1, xbias.xqa and xlc.xqin1 as
devices were changed, and a 50 µs ramp stopped at 1.3 V, a 200 µs ramp
passed 2.0 V.

Cause (hand decks of the startup bench with a listing of every device at the
stop): below about 2 V no operating point of the filter exists. Every
Enz-Punzenberger loop is railed (the loop followers saturate under a
collector rail that the starved level chain holds low, the loop devices pull
their emitters to 0 V), and the first Newton attempt that diverges there
gives NaN. The kit's OSDI devices (hv MOS, rppd, rhigh) start every retry
from the failed iterate rather than from the last accepted point (ngspice's
transient and OSDI load code), so one diverging attempt is fatal; it is not
one device model (self-heating, quasi-saturation and avalanche off, linear
resistors and a Gummel-Poon stand-in all still stopped between 41 µs and
70 µs).

Fix: the lines that start the signal path are held at vdd until the supply
can carry it. With ideal sources holding every source gate line until the
supply settled the ramp passed; fixed lines first and code lines 10 µs later
passed, the reverse order stopped, and an abrupt release of every line
stopped. Kept on the way: vset and vcg are each one fixed unit into 9.7 kΩ to
r0 (``naglad_bias_level``), so they can never sit below r0; every
single-emitter HBT is Nx = 2 and xqa has a sub-microampere trickle; the
startup bench limits the step to 0.1 µs, which follows the reference loop's
330 kHz crossover (with 1 µs steps the reference's own start at slow,
-40 °C stopped the run at 41.5 µs).

Tried and replaced: a hold triggered by the supply's slope (``naglad_hold``,
a capacitor into a replica NMOS diode at about 1 µA). It read ptat_ratio
1.0006 at tt and slow, but at fast the run stopped at 110.8 µs, and a slope
hold leaves the lines free on a slow ramp: the run stopped at 204 µs on a
300 µs ramp and at 691 µs on a 1 ms ramp (design review R31). A hold whose
gate node was an RC to vdd broke the operating point, because under gmin
stepping the RC node sits near vss and the hold is on; so does a sequencer
that lets the op pass through the held state. The level-triggered power-on
that replaced it is the entry "Power-on and the code-line release".

E-cell and tap loops had no phase margin
----------------------------------------

An E cell on its own, with its log nodes and the collector rail on ideal
sources and its lines from diodes at the code-8 unit current, has a loop
crossover near 2.6 GHz with -2° of phase margin (Middlebrook break between
the loop follower's emitter and the loop device's gate, tt), and after a
20 µA kick of 50 ps on k it oscillates with a growing swing (±80 mV at
20 ns, 2 ps steps). The whole filter's benches did not show it, because
their time steps are too long to follow a 2.6 GHz oscillation and the gear
method damps it. The supply-ramp runs did follow it: while the lines came
up, all six E-cell loop nodes swung by 2 V at several hundred megahertz for
about a microsecond, which took 17,800 time steps. Moving the reference's
collector up by 0.5 V (collector rail at 2.2 V instead of 1.6 V) changed the
margin by less than 2°, so saturation of the reference is not the cause; the
follower driving the 40 µm loop device and the device itself are.

0.2 pF on k and a second unit under the loop follower (Io/4) gave 57° at
code 8, tt, and down to 43° between 0.5 % and 2 % of the code-8 current,
which the lines pass only while they come up. It was not kept: in the vce
bench's full-scale square wave at code 0 (fast, 3.6 V) the loop slewed, k fell
to 0.38 V, and the second unit pulled the follower's emitter down to 0.15 V,
so the follower saw 1.62 V. With one unit and 0.25 pF the same case peaks at
1.498 V, in the input HBT as before (``signoff sim`` vce runs). The kept cell
has 48.2° at code 0 and 55° at code 8 (tt), 50.0° and 54.1° at fast
(``benches/cell_loops.cir``). 0.4 pF gave 65° but raised the cutoff at tt,
code 8 from 84.5 MHz to 95.5 MHz and the step overshoot to 4.0 %. With the
kept values the cutoff at tt is 22.1, 90.2 and 147.5 MHz at codes 0, 8 and
15 (21.3, 84.5 and 136.0 before), the group-delay variation 4.2 %, 5.7 % and
6.7 %, the step overshoot 2.2 %, and at fast, code 15 the group-delay
variation rises from 9.5 % to 11.3 % (``signoff sim`` ac and step runs).

The boost tap's loop had 13° to 22° of margin from boost code 0 (the
trickle) to 3 (a lone tap on ideal sources, tt). 0.1 pF on kt gives 62° to
64° there (crossover 710 MHz at boost code 3), and on the filter's bias chain
59.4° to 61.3° at boost code 3 over the corners (clean-clone CI run of
771f030). The ``cell_loops`` bench and the rows ecell_loop_pm (codes 0, 8
and 15) and tap_loop_pm (boost code 3) now hold both loops at every corner.
At boost code 0 the tap loop reads 61.6° at slow and 85.5° at fast, but at
tt the bench reached no operating point of its own there (gmin and source
stepping failed), so boost code 0 is not a row (``signoff sim`` cell_loops
runs).

E-cell references at code 15 near saturation
--------------------------------------------

Superseded: the references' cascodes now stand on vrc (entry "Collector levels at slow, 125 °C" below); gd_variation at fast, code 15 now reads 7.64 %.

At code 15 the E-cell references sit at VCE 0.16 V at tt, 0.12 V at slow and
0.16 V at fast, with 0.5 V to 0.7 V forward on the base-collector junction
(operating points of hand decks). The cascode on the collector rail drops
one body-affected VGS, 0.84 V at code 0 and 0.95 V at code 15, and the rail
itself sags 0.12 V from code 0 to code 15 under the ladder's collector
current. At 125 °C the junction then conducts, which is the likely cause of
the group-delay variation at fast, code 15 (8.8 % before the vset change and
9.6 % after it, ``signoff sim`` ac runs). Three gate lines off the rail were
tried, each feeding only the six cascode gates: r0 + 0.49 V from a fixed
unit and 11.9 kΩ, vcr + 0.2 V from a unit and 4.9 kΩ, and vset itself. With
each the whole filter reached no operating point at tt, code 0 and at fast,
code 15 (dynamic and true gmin stepping and source stepping failed), the same
failure as the earlier vcc line. The cascode gates stay on vcr, and
gd_variation at fast stays pending. The expander's cascode-gate level moves
it little: vcg at 0.33 V, 0.40 V and 0.52 V above r0 (at 27 °C) gives 9.73 %,
9.58 % and 9.35 % at fast, code 15 (``signoff sim`` ac runs), so vcg stays at
0.40 V, level with the collector rail.

Ladder capacitors at 80 % and 120 %
-----------------------------------

Each ladder capacitor in turn (the state capacitors of C1, L2, C3, L4, C5,
L6 and C7, called C1 to C7 below) was moved to 80 % and to 120 % of its value
by an ideal capacitor in parallel, whose value the deck reads from the
circuit after the operating point (``benches/ladder_stability.cir``,
``signoff sim signoff/naglad.toml ladder_stability --corner tt --samples 0
--at cnode=1,2,3,4,5,6,7 --at cfrac=-0.2,0.2``, schematic, tt, code 8, an
80 µA step, 75.5 µA at the output). Every run reached its operating point
without the transient fallback (the bench script checks it) and settled: the
peak-to-peak ripple from 800 ns to 1 µs is 0.0105 % to 0.0106 % of the
step, the same in all fourteen runs, so no run oscillates. The overshoot is
the peak over the final value.

.. list-table::
   :header-rows: 1

   * - capacitor
     - added at 80 % / 120 %
     - overshoot at 80 %
     - overshoot at 120 %
   * - C1
     - -0.96 / +0.96 pF
     - 0.21 %
     - 0.46 %
   * - C2
     - -2.30 / +2.30 pF
     - 1.07 %
     - 1.08 %
   * - C3
     - -3.06 / +3.06 pF
     - 1.46 %
     - 1.22 %
   * - C4
     - -3.46 / +3.46 pF
     - 1.72 %
     - 1.98 %
   * - C5
     - -4.02 / +4.02 pF
     - 1.85 %
     - 2.58 %
   * - C6
     - -4.91 / +4.91 pF
     - 0.29 %
     - 1.59 %
   * - C7
     - -10.43 / +10.43 pF
     - 4.05 %
     - 0.03 %

isum clamp stopped the operating point at slow and 3.6 V
--------------------------------------------------------

In the CI run the vce bench at slow (ss, wcs, -40 °C, 3.6 V) reached no
operating point at code 0, boost code 3: dynamic and true gmin stepping,
source stepping and the transient fallback all failed. A vdd sweep from the
converged point at 3.0 V went smoothly to 3.6 V and showed the isum clamp's
gate at 0.05 V: both clamp PMOS had their bodies on vdd, so at 3.6 V and
-40 °C the replica needed more gate drive than vcr gives, and its sink sat in
triode. Without the clamp the same hand deck converged. Both bodies now sit
on vcr: the two devices still match at isum = vcr, where the clamp acts, and
at the normal isum level the main device's body is 0.5 V to 0.8 V above its
source. The same deck then converged (clamp gate 0.63 V), and so did fast,
codes 0 and 15. The clamp now leaks 2.1 µA into iout at fast, code 15,
boost code 3 (568.8 µA against 566.7 µA without the clamp), a 0.4 % shift of
the output DC. The vce bench at slow then ran all six cases (``signoff sim``
vce run).

Fast and -40 °C had no operating point
--------------------------------------

Superseded: it now converges (entry "Fast and -40 °C operating point" below).

The fc_low and fc_high rows run fast (ff, bcs, 3.6 V) at -40 °C as well. Ten
of twelve mismatch samples there reached no operating point within the
bench's four minutes. The nominal circuit at ff, bcs and -40 °C converges at
3.3 V and not at 3.6 V, and a vdd sweep from 3.3 V to 3.6 V is smooth, so a
solution exists that Newton does not find from zero. Removing the isum
clamp, removing the tap cell and pinning the settling detector each left it
unconverged (hand decks at code 0). Not fixed; it stands in the fc_low and fc_high reasons in ``signoff/pending``.

Slow corner collapses at 125 °C, code 15
----------------------------------------

Superseded: fixed by the collector levels and 16 µm units (entry "Collector levels at slow, 125 °C" below).

The fc_high row runs slow (ss, wcs, 3.0 V) at 125 °C too, and there every
sample gave 45 MHz to 51 MHz. A hand operating point of the nominal circuit
shows vpu at 0.61 V: the code lines' unit PMOS (4 µm by 1 µm with its rppd)
carries Io(15)/8, about 91 µA at 125 °C, and in ss at 125 °C needs about
2.4 V of gate drive for it, so the DAC diode and every unit on vpu run out
of headroom, the E-cell references saturate (VCE 0.02 V) and the output DC
halves (113 µA). At -40 °C vpu sits at 1.26 V. Not fixed: the unit source
needs a larger width for the code lines.

Mismatch samples move the ladder's DC levels
--------------------------------------------

In the CI run 28 of 36 gain samples fall outside ±1 dB. Hand operating points
of tt, sample 3 (+5.1 dB) and slow, sample 11 (-3.9 dB) against nominal show
the ladder nodes drifting from r0 by +1.9, +6.8, +7.5, +14.7, +13.8, +16.3
and +13.3 mV (x1 to x7) in the first and by +0.5 to -9.1 mV in the second,
with the larger steps at the L nodes, against at most 1.2 mV nominal. The
output DC follows (731 µA against 324 µA nominal, and 140 µA against
226 µA), and the filter's gain is proportional to it, so the gain spread is
the spread of the output DC.

The same tt sample drawn with mismatch on one device family at a time
(hand decks, seed 3, code 8) separates the cause: with MOS mismatch alone
the ladder nodes stay within 0.3 mV of r0 and the output DC is 325.7 µA,
with resistor mismatch alone within 1.9 mV (316.8 µA), and with HBT mismatch
alone they move by up to 15 mV (235.6 µA). The kit's npn13G2 mismatch model
draws the emitter area of each instance as agauss(1, 0.1, 1), a 10 % standard
deviation whatever Nx is, so an Nx = 8 device matches no better than an
Nx = 1 device and only the number of instances averages it: the E-cell
reference and sink pairs (two instances each) carry about 1.8 mV of VBE
spread each, and the ladder adds them up. The fix belongs in the cells:
more, smaller instances where two devices must match, for the corners and
mismatch work.

Noise band and contributors
---------------------------

The noise bench now senses the output current through a current-controlled
source and integrates from 1 kHz to the output current's cutoff. At tt,
code 8 (``signoff sim`` noise run) dynamic range is 48.2 dB. The largest
contributors are the r0 follower (12.5 % of the output noise power), the vnu
diode (9.5 %) and the vpu mirror copy feeding it (4.2 %), so the bias lines,
now filtered only at their diode nodes near a few megahertz, lead the noise.

Planted fault no longer fails step_tt
-------------------------------------

With C5 sized as C1 the repaired filter settles with 3.6 % overshoot, under
the 5 % of step_tt. Its cutoff falls from 82.9 MHz to 64.0 MHz and its
group-delay variation rises from 7.1 % to 9.0 %, so the fault is now aimed at
gd_variation (``signoff sim`` ac runs at tt, code 8, with and without the
patch).

The new loop pins of the E cells changed the line the patch edits, so it
no longer applied; its context was updated with them. With the E-cell
compensation the fault moves tt, code 8 from 5.7 % to
11.5 % (66.5 MHz cutoff against 90.2 MHz), but gd_variation already fails
without it at fast, code 15 (11.3 %), so signoff reports that the fault can
catch nothing and the fault stays pending until that row passes.

Start-up and loops decks had no code
------------------------------------

The startup and loops rows name no code, so signoff set none, and both decks
stopped with "Undefined parameter [code]" in the bench fixture's code pins
before they simulated anything (``signoff sim`` startup run). Both decks
now set code 8 themselves, mid code, as the other whole-filter rows do.

Budgets missed while their rows hold
------------------------------------

Three of the architecture's block budgets are not met, although the rows
they feed are: the reference draws 0.65 mW at fast against its 0.5 mW budget
(its block testbench, an earlier revision; power is 37.5 mW against 50 mW),
the input loop has 56.9° at slow and 57.0° at tt against its 60° budget
(in_loop_pm asks 45°), and the compressor's injection adds about 3.8 × 2qIo
at the output at code 8 against 1.5 (a block estimate; dynamic range is
47.4 dB worst against 45 dB). They were listed as pending rows, but nothing
fails under them, so they are recorded here instead. The E-cell loops likewise keep 49° to
60° at every code and corner against the 60° loop budget (51.8° at tt, code
0; 49.4° at fast, -40 °C, 3.6 V, code 0, from a schematic review run), while
ecell_loop_pm asks 45°. With the npn loop device of the third revision they
keep 74° to 80° at code 0 and 45.8° to 48.2° at code 15 (``signoff sim``
cell_loops runs), further from the budget at code 15.

The entries below come from the third revision (collector levels). Their
operating points are whole-filter hand decks with the kit's corner libraries
(ss, wcs, 3.0 V and ff, bcs, 3.6 V unless an entry says otherwise), and
their figures ``signoff sim`` runs without mismatch samples where named.

Collector levels at slow, 125 °C
--------------------------------

Failure: at ss, 3.0 V, 125 °C, code 15 the filter cut off at 33.15 MHz with
-25.9 dB of gain (design review). Cause: the six E-cell loop followers had
their collectors on vcr, 0.245 V above r0 there, and the reference cascodes
their gate on vcr, so the followers sat at VCE 7 to 11 mV, k railed at
2.21 V and the references sat at VCE 0.02 to 0.04 V; the unit sources
(4 µm PMOS) needed their gate 2.32 V under vdd and sagged under the replica
stacks. Fix: every collector level now follows the level of the HBT under it.

- The E-cell and tap reference cascodes take their gate from vrc, gr0
  through a 32 kΩ, 10 pF filter. gr0 is r0 plus the r0 follower's VGS, so
  each reference collector sits at r0 + VGS(follower) - VGS(cascode), near
  its own base.
- The ladder followers, the compressor's injection and the output's L6
  source sit under their own cascodes on vfc, now r0 + VBE + VGS: a pair of
  Nx = 8 npn diodes at one unit stands for the followers' base level, and a
  240 µm diode at I_out0 for the 240 µm cascodes (480 µm for the injection at
  2 Io). The 10.2 kΩ resistor that gave a fixed 0.42 V drop left the
  followers 0.45 V forward on their base-collector junction at ff, -40 °C.
- The E-cell loop follower and the tap's loop follower sit under cascodes on
  vrc, because their bases (k, kt) stand on ground, not on r0.
- The unit source is 16 µm wide (4 µm before), which needs its gate 1.34 V to
  1.37 V under vdd at 125 °C.

Run: whole-filter operating points at 54 points (tt, slow and fast at 27 °C,
-40 °C and 125 °C, codes 0, 8 and 15, boost codes 0 and 3, and 3.6 V at tt,
slow and fast) all converge from zero in 18 s to 36 s each. ``signoff sim`` ac
runs of the final circuit: slow, 125 °C, code 15: 114.3 MHz and +0.88 dB
(group delay 8.2 % there, where no row runs it); slow, code 15 (-40 °C):
116.4 MHz, -0.07 dB; tt, 125 °C, code 15: 134.4 MHz, +0.71 dB. The headroom table below gives every branch
at the two ends.

Gate lines standing on r0 stopped the operating point
-----------------------------------------------------

Failure: with the reference cascode gates on a replica stack (eight fixed
units into an 80 µm diode standing on r0), the whole filter reached no
operating point at tt, code 8: dynamic gmin, true gmin and source stepping
failed and the transient fallback stopped. An ideal source r0 + 0.3 V to
r0 + 1.0 V on the same gates failed alike, and so did a stack on a copy of
r0. Cause, found by running the same deck with gshunt held at 1e-4 to
1e-5 S: there the reference's gate lines are pulled to ground, every PMOS
source is fully on, gr0 is 0 V and r0 is held at 1.22 V by the compressor's
shift diodes. A line that stands on r0 (or is fed by those fully-on units)
keeps every E-cell cascode on in that state, and the search could not
follow the jump when the reference took over near 1e-5 S. A line that
follows gr0 (ideal gr0 - 0.3 V, or vcr) is dead in that state, and the same
E cells converged. Fix: vrc is gr0 through a filter (previous entry).

Hold resistor and one-sided r0 in the operating-point search
------------------------------------------------------------

Failure: after the collector-level changes, cell_loops at slow, code 15, and
whole-filter operating points at tt and ff at -40 °C and at ss, 3.6 V,
-40 °C found no operating point, while nearby cases converged. Causes, each
from gshunt-held runs: (1) the hold's 1 MΩ rhigh resistor lifted its node
rise 0.39 V above bias at gshunt 1e-7 S, where an ideal 1 MΩ resistor kept it
0.17 V below, which turned the hold on and cut every code line off in the
middle of the search; (2) r0's follower only sources, and while the bias
was still coming up the compressor's shift diodes lifted r0 to 2.1 V, which
turned the E-cell clamps (next entries) hard on when their gate was r0.
Fixes: the hold's resistor is a long hv NMOS in triode, gate on vdd (0.5 µm
by 100 µm); r0 has a sink side, a 640 µm PMOS diode to vss with its body on
vdd, off at DC (r0 moved under 2 mV at ff, 125 °C and ss, 125 °C); the
clamps take their gate from vcl, a copy of r0 made by its own follower on
gr0, dead until gr0 comes up. Run: the 54-point sweep of the previous entry,
all converged after these changes; with the hold changed but the clamps on r0
and no sink side, 14 of 54 failed (every -40 °C case at tt and ff, and two at
ss, 3.6 V). Only the first cause was confirmed by a direct replacement (the
ideal resistor); the second by the sink side and the clamp line curing it.

Signal on the code lines and on r0 raised the delay from DC
----------------------------------------------------------

Failure: read from 1 kHz, the group-delay variation up to cutoff was 10.9 %
at tt, code 8 (``signoff sim`` ac, delay of the output current over the
current that enters iin), against 8 %. The delay rose from 6.93 ns at 1 kHz
to 7.11 ns at 200 kHz and fell to 6.69 ns by 1 MHz, a doublet worth about
0.01 dB of gain. The ac bench swept from 1 MHz and took its reference there,
so it missed the doublet after 40 pF on the code lines had moved it below
1 MHz. The bench now senses the current that enters iin. Dividing the
coupling network's ideal transfer out of the response instead left errors
of tens of nanoseconds near 1 kHz, where the coupling's own delay is about
12 µs.

Cause: the units' gate-drain capacitance (2.8 fF for a psrc, 0.8 fF for an
nsrc) carries the signal of the nodes they feed onto the shared code lines,
and each line was held by a diode of one unit (Io/8). Below the line's pole
the lines moved every unit's current. The delay this adds at low frequency
is set by the diode's current against the coupled charge, and the line
capacitor only sets where the doublet sits. Ideal 10 µF on vpu and vnu gave
6.4 % at tt, code 8, on vpu alone 8.3 %, on vnu alone 11.3 %.

Fix: the DAC's cutoff cells carry eight unit sinks each (one 8 µm device in
eight fingers of the unit's width; a single 8 µm finger ran 7 % low), so the
DAC delivers Io into a diode of eight units on vpu, and eight units on vpu
feed a diode of eight sinks on vnu. This gave 6.65 % at tt, code 8. The
operating-point search then failed at several corners. In gshunt-held runs
at 1e-6 S to 2e-7 S the old one-unit vpu sat at 1.4 V to 1.7 V, so every
source ran fully on and r0 sat at 1.3 V to 1.5 V, lifted by the compressor's
shift diodes. With the stiff lines vpu sat at 2.0 V to 2.5 V, the sinks on
vnu were already on while gr0 was still low, and r0 fell to 0.8 V to 0.9 V,
under the x nodes.

Attempts, each a ``signoff sim`` ac sweep over the three corners, codes 0,
8 and 15, and both supply and temperature ends:

1. The DAC at Io/8 into a one-unit line, copied into vnu and then into vpu:
   no operating point at tt, code 8.
2. The DAC at Io with every sink on vnu: none at fast, code 8 and slow,
   code 15.
3. The feed of vnu's diode passed through an NMOS on vrc, so that the sinks
   stay dead until gr0 is up: vrc stands only 0.9 V above vnu at fast,
   125 °C, the NMOS limited the feed, and the filter was dead (gain
   -49 dB at fast, code 15).
4. The compressor's shift returns on vnr, their own one-unit image of vpu:
   none at ss, 3.6 V, -40 °C, where r0's sixteen fixed sinks pulled r0
   down in the search. The load replica's one-unit return on vnr as well
   (it had stayed on vnu) made that corner converge, and this is kept.
   Attempts on r0's follower sinks instead were dropped. All sixteen on vnr
   converged everywhere, but r0 was four times weaker at code 0, where tt
   read 10.8 %. Eight on vnr failed the search at slow, 3.0 V, -40 °C (with
   the replica on r0) or at fast, code 15 (replica on vcl), and four on vnr
   at fast, code 15. Their own one-unit image of the fixed line, passed by
   an NMOS on vrc, converged but limited their current at fast, 125 °C
   (40 µA against 62 µA), and fast, code 8 read 8.1 %.

A second cause showed at code 15. With the code lines held by ideal
capacitors tt, code 15 still read 7.75 %, and an ideal copy of r0 under the
compressor's load replica (xqz) gave 5.5 %. The input loop's low-frequency
signal current through xrz, xry and the replica entered r0, the level of
every log node. On vcl the replica converged at every ac point but not at
slow, code 15, boost code 3 (boost bench). It now stands on vcz, its own
copy of r0 from a follower on gr0. With it every run of the ac, boost, thd,
noise, step, power, vce, loops and cell_loops benches at the three corners
converged, and so did the headroom bench at both ends.

Runs of the final circuit (clean-clone run of c6078a2, nominal, schematic):
gd_variation 2.61, 4.49 and 5.69 % at tt, codes 0, 8 and 15, 3.09, 3.73
and 4.65 % at slow, 3.02, 5.49 and 7.71 % at fast. gd_variation_ranges
holds at 33 of its 36 points. At code 15, 3.0 V and 125 °C it reads 9.28 %
at tt, 8.87 % at slow and 9.76 % at fast. In diagnostic runs of the
previous step (replica on vcl) ideal capacitors on the code lines or on the
fixed lines moved those figures by 0.3 point or less, so a separate cause
sets them: r0's level (next entry). At those three points the steps above read
9.84, 9.01 and 11.80 % with the eight-unit lines, 9.18, 8.59 and 11.25 %
with r0's sinks on vnr, and 8.85, 8.58 and 9.76 % with the replica on vcl
(``signoff sim`` ac). The fixed lines still carry a smaller doublet (an
ideal 1 µF on vpf and vnf lowered the delay below 300 kHz by 67 ps at fast,
3.0 V, 125 °C, code 15), and gr0 and vrc a droop of about 1.4 % between
10 kHz and 100 kHz at code 15 and 125 °C.

The change costs two budgets while their rows hold. Power is 43.1 mW at tt,
code 8, boost code 3 (40.3 mW before) against the 42 mW budget and the
50 mW row, mostly from the DAC, whose dump side draws Io(15) at every code.
Step overshoot at tt is 2.77 % against the 1.5 % budget and the 5 % row.
With the replica back on r0 it read 1.07 %, and on an ideal ground 2.81 %,
so r0's signal had been cancelling part of the compressor's doublet. THD,
dynamic range, boost, vce_max and every loop margin held or improved.

r0 fell at 3.0 V and 125 °C
---------------------------

Failure: gd_variation_ranges reads 9.28 % at tt, 8.87 % at slow and 9.76 %
at fast at code 15, 3.0 V and 125 °C (clean-clone run of c6078a2), against
8 %. At fast the delay falls from 3.62 ns at 1 kHz to 3.31 ns near 54 MHz
and rises to 3.66 ns near 122 MHz.

Cause: the level chain stands too high for the reference's output cell at
3.0 V. The cell (10 kΩ degeneration, mirror and cascode) feeds ilvl, 32 kΩ
above gr0, where the clamp level's follower takes its gate, so the chain's
top stands 2.81 V high at ff, 125 °C. At 3.0 V the cell's current falls
18 %, the PTAT drop that sets r0 falls from 0.63 V to 0.51 V, and r0 from
1.254 V to 1.117 V (headroom bench, fast, 125 °C, 3.6 V against 3.0 V).
Every log node moves down with r0, and the E cells' loop devices lose
0.14 V of VCE (0.60 V to 0.46 V). Which device turns r0's level into delay
was not isolated. Diagnostic hand decks (the ac bench's netlist at code 15,
3.0 V, 125 °C): the same cell with its output on a fixed 1.5 V and its
current copied into the chain by a current-controlled source gave 7.08 % at
tt, 6.30 % at slow and 7.79 % at fast. The clamp follower's gate on an
ideal 2.81 V or 2.53 V instead left 9.77 % at fast, so the clamp level
itself does not matter there. The shift alone cannot move down: vcr must
stand 0.46 V to 0.77 V above r0, and any follower for it needs its gate a
threshold higher, out of a cell's reach at 3.0 V and 125 °C.

Attempts, each ending the chain at gr0 (ilvl into gr0 directly) and making
vcr another way. Every one held gd_variation_ranges at all 36 points
(7.75 % to 7.78 % at worst, fast, 3.0 V, 125 °C, code 15, ``signoff sim``
ac), and every one left some bench without an operating point at 3.6 V or
at ss:

1. vcr as two fixed units into 13.5 kΩ to r0 (0.58 V at tt, 27 °C, PTAT),
   with the clamp replica drawing one unit back and a seventeenth sink on
   r0 to return the other. The ac bench converged at all 45 points, but
   the vce bench did not at tt, 27 °C, code 0 and at fast, code 15.
   Without the seventeenth sink five ac points failed. Its 10 pF across the
   resistor also passed r0's own signal into isum (8.72 % and 176.9 MHz at
   fast, 3.0 V, 125 °C, code 15, against 7.75 % and 171.4 MHz with it to
   vss).
2. The same cell on its own copy of r0, then with two diodes capping vcr at
   r0 + 2 VBE, a third holding it above r0 - VBE, and a resistor sink on the
   copy: one to four ac points failed each time, at different corners. An
   ideal vcr (r0 plus a fifth of vdd - r0) converged at every point tried.
   That points at the cell's units, alive while the reference is still off
   (as in the entry "Gate lines standing on r0 stopped the operating
   point"), but no gshunt-held run confirmed it.
3. vcr's follower and shift kept, fed by a second reference output whose
   current returns through a diode at the chain replica's density into r0:
   tt, 3.6 V, -40 °C found no operating point at codes 0, 8 and 15, because
   r0 only sources.
4. The same into a copy of r0 of its own (a follower with two sinks): with
   the follower's gate on gr0, tt, 3.6 V, 125 °C, code 8 found none. With
   it on vrc the ac and vce benches converged, and the clean-clone run of
   0c8b688 found none in the boost bench at ss, 3.0 V, -40 °C, code 8,
   boost code 3.
5. The same into vcz, the compressor load level's copy of r0: the ac,
   boost and vce benches converged at every nominal point, and the
   clean-clone run of d773fb9 found none in the loops bench at tt.

Which corner failed moved with each small change, so the search is fragile
at these lines. Not fixed: the circuit stays as it was, and
gd_variation_ranges stays pending. What is left to try is a clamp level
that is dead while the reference is off and needs no gate above the chain,
checked over every bench's nominal points before a clean-clone run.

E-cell loop speed at fast, code 15
----------------------------------

Failure: gd_variation at fast, code 15 was 11.25 % (design review). With the
npn loop device (a sink at 2 Io whose gm follows the code) and 1.5 pF on k,
it read 9.5 %; 0.5 pF gave 7.1 % but 36.7° of margin. Cause: a 1.8 kΩ level
shift between the follower and the loop device's base, bypassed by 0.15 pF,
made a pole with that base near the crossover. Fix: no shift (k is two VBE
above ground, which keeps the reference cascode 0.4 V or more of VDS), the
loop device as two Nx = 8 instances at 2 Io, 1.5 pF on k. Runs
(``signoff sim``): gd_variation at fast, code 15 7.64 %, code 8 6.07 %;
ecell_loop_pm 45.8° at fast, code 15, 46.8° at tt, code 15, 48.2° at slow,
code 15, 74° to 80° at code 0. A follower at four units, or a single Nx = 4
loop device, each left a bench without an operating point and were not kept.

Square-wave VCE on the E cells
------------------------------

Failure: with the E-cell follower's cascode on vfc, vce_max at fast read
2.065 V on the square wave's edge (``signoff sim`` vce run), at the follower
xqf: when the follower turns off, its collector rises to vfc less a
threshold while its emitter falls. Attempts: cascode gate on vrc, 1.577 V
(same device); vrc and a clamp NMOS holding loop_sense a threshold under
r0's level, 1.429 V, now at an E-cell reference (xqe1) on the same edge. At
slow, 3.6 V the worst is 1.455 V at the compressor's xqa1 on that edge, and
at tt 1.327 V. The row (1.5 V) is met at every corner; the 100 mV margin is
not at slow and fast, after three recorded attempts.

Fast and -40 °C operating point
-------------------------------

The operating points at ff, bcs, 3.6 V, -40 °C, codes 0 and 15 now converge
from zero in 22 s to 25 s (hand decks), as do all six code and boost
cases there. "temperature limiting function received NaN" still appears on
the first Newton pass at every corner and is harmless; dynamic gmin stepping
then completes. Which of the changes above removed the earlier failure was
not isolated.

Headroom table
--------------

Run 1 is ss, wcs, 3.0 V, 125 °C, code 15; run 2 is ff, bcs, 3.6 V, -40 °C,
code 15; both at boost code 0, from ``signoff sim`` runs of the headroom
bench (a whole-filter operating point with every MOS's ids, vds, vdss and
vgs saved, and one probe unit on each source line with its output 2 V from
its rail). Each row is the worst device of its kind in a block: MOS VDS
against the kit's VDSsat, HBT VCE against 1.4 V, VBC of a conducting HBT
against 0.5 V forward, and each source unit's current against its line's
probe. **short** marks a device past its limit. The boost line vpk is off at
boost code 0, so its units are not compared.

What the table shows short, and why it stands:

- The sink units read 1 % to 3 % under their probe at 1.5 V (the x nodes
  sit near 1.1 V): the unit's own output conductance, common to every sink
  on a line. The E-cell loop sinks at slow, 125 °C sit at their VDSsat
  (0.58 V against 0.61 V) and read 8 % low, the tap's loop sink 35 % low at
  0.25 V; both only bias a follower inside a loop.
- The vfc stack's units at slow, 125 °C have 0.26 V against 0.39 V and read
  10.6 % low, which lowers vfc by a few tens of millivolts; the followers
  under it keep VCE 0.48 V or more.
- The DAC's boost sinks at slow, 125 °C (0.21 V against 0.32 V) and its
  steering switches at both ends sit at their VDSsat. Their effect on the
  boost current at slow, 125 °C was not measured (boost_max runs at slow,
  -40 °C, where it reads 6.89 dB at code 0).
- The diode cascodes of the return line (xu.xkr at slow, 125 °C) and of the
  fixed pair (xf.xkp at fast, -40 °C) are in triode; they only hold a diode
  node.
- The power-on's decision device (xnr) and its weak pull-up (xph) are
  switches, in triode by design.
- The reference's output cell to ilvl (xo3) has its cascode in triode at
  slow, 125 °C (0.07 V against 0.59 V), so ilvl and the clamp level vcr
  built on it sit lower there; vrc now comes from gr0, not from ilvl.

Every HBT keeps VCE at most 1.4 V and VBC at most 0.5 V forward at both
ends.

.. include:: headroom_table.rst

Mismatch samples reach no operating point
-----------------------------------------

Failure: in the clean-clone run of fc36f06, 31 of 72 fc_low samples, 28 of
72 fc_high, 16 of 36 gain and 8 of 24 thd samples fell back to the transient
operating point or ran out of their bench's time, while every nominal case
converged; thd's samples had all converged on the previous revision. Cause:
not isolated. A gshunt-held run of one failing sample (fast, 125 °C, code 0,
sample 1) converges at 1e-6 S and not at 1e-8 S; at 1e-6 S the input node
sits at 3.2 V, r0 is lifted to 1.66 V and the reference's filtered output
vpo is pulled 0.86 V under vp through the half-on bypass, so the search again
crosses a jump where the bias comes up. Fix: none yet; thd joins fc_low,
fc_high and gain in ``signoff/pending``, and the mismatch work (unit-instance
devices, the reference's spread, the level loop) takes it up.

Power-on and the code-line release
----------------------------------

Failure: the slope-triggered hold left the lines free on a slow ramp (entry
"Supply ramp stops near 1.7 V"), and after the third revision the 100 µs
ramp stopped at 209.2 µs at slow and ran out of the bench's 8 minutes at tt
and fast (clean-clone run of fc36f06).

Fix, part one: ``naglad_por`` holds the three source gate lines at vdd by
supply level. A Brokaw pair (eight Nx = 2 instances against sixteen Nx = 8,
each its own instance) compares a tap of a 100 kΩ divider with its own
ΔVBE; hysteresis from the fixed line's release ramp moves the tap from
0.415 vdd to 0.45 vdd. The fixed line comes free 9 µs to 14 µs after the
release and the code and boost lines 38 µs to 55 µs after it (tt, ``signoff
sim`` por). The
detector's supply current is 53 µA to 200 µA over the corners. por_release
(``signoff sim`` por, 12 samples at -40 °C and 125 °C): at most 2.684 V at
tt, 2.701 V at slow, 2.678 V at fast against 2.8 V; re-hold 2.33 V to
2.51 V.

The operating-point search is what shapes the circuit. ngspice's dynamic
gmin stepping shunts every node to ground, from 1 mS down, and the filter's
bias comes up near 10 µS. A first cut at a tenth of this current, whose hold
driver was a 2 µm PMOS on the comparator output, held every line through the
search (gshunt-held runs from 1e-4 S to 1e-8 S showed the hold on) and the
whole filter found no operating point. Now every node that can hold the lines
(hold, hf, hu) is pulled up only weakly and dies under that shunt, the
switch gates come from inverters that sit at vdd while their input is dead,
and the detector has decided to release long before the 0.5 µm by 400 µm
pull-up on hold comes alive. An RC on the hysteresis device's gate (hyg)
let direct Newton find a false solution with that node at 2e13 V in one tt,
-40 °C sample; the device is now gated by hf directly and the sample
converges. With the detector in place the whole filter's operating point
converges at tt, slow and fast, codes 0, 8 and 15, -40 °C and 125 °C
(``signoff sim`` ac, nominal).

Failure, part two: with the detector in place the startup transient at tt
stopped at 96.4 µs, 0.4 µs after the code lines began to fall. Three
attempts (hand decks of the startup bench at tt, code 8):

1. Inverter-driven release, code lines 6 µs after the fixed line, while vdd
   still rises (3.17 V): stop at 96.4 µs. vpu fell at 0.8 V/µs (the DAC's
   current into the line's 40 pF), the ladder's log nodes rose from 0.1 V to
   0.5 V to r0 within about 100 ns, and the ladder's source HBTs heated by
   up to 26 K on the current pulses.
2. Code lines released 22 µs after the supply settled (5.4 pF to 10 pF on
   hu): stop at 122.4 µs. The supply ramp is not the cause.
3. A slow switch gate: an ideal 20 µs or 60 µs ramp on gu, and the product's
   Miller capacitor (2.8 pF from gu to hu, gu at about 0.16 V/µs). All three
   pass: I_in0 342.4 µA against 342.3 µA settled at 150 µs and 170 µs. The
   same Miller capacitor without the 5.4 pF on hu, which releases the code
   lines about 15 µs earlier, stopped at 112.0 µs: passing is not robust. And
   while the code lines come up the whole ladder rings rail to rail for
   about 2.5 µs (E-cell loop nodes k between 0.3 V and 1.5 V, log nodes
   jumping 1 V in 10 ns, a period of 70 ns to 90 ns, r0 lifted to 1.35 V),
   and the run takes about 33,000 time steps there: 25.6 minutes at tt,
   where the bench allows 8.

The Miller capacitor is kept. The ringing starts as the code lines pass
about 2.5 V and dies when they are within about 10 mV of their final level,
whatever the release speed, so it is a large-signal recovery of the ladder
from log nodes far below r0, not a small-signal instability at partial
current (the ac bench is stable at code 0, at a third of this current). Not
fixed: startup and startup_slow stay pending. Candidates: holding the log
nodes near r0 while the code lines are held, or bounding the source
followers' collector current.

In the clean-clone run of 2516655 the startup bench ran out of its time at
tt and fast; at slow (-40 °C, 3.0 V) it finished with the output still off
at 150 µs, because there the power-on releases the code lines after the
end of the run. That was the bench's window, not the circuit: it now runs
to 200 µs, and in the clean-clone run of 23188e1 it ran out of its time at
every corner. In both runs every 10 ms ramp of startup_slow stopped with "timestep too
small" at the power-on's release (8.58 ms and 8.85 ms at slow, -40 °C and
125 °C; 7.11 ms and 7.29 ms at fast, vdd 2.56 V to 2.65 V), at the fixed
line's release at fast, -40 °C (xlc.xqin1) and at the code lines' in the
others (xbias.xfd1). On a slow ramp the filter is released at 2.6 V, below
its 3.0 V range, so its loops start with less headroom than on the 100 µs
ramp, where the supply is near 3.2 V by then.

In the clean-clone run of c6078a2, after the code lines' diodes were made
eight units and the DAC's current eight times larger, the startup bench
passed at tt, slow and fast (ptat_ratio 1.027, 1.016 and 1.043, the output
current at 200 µs at 0.78, 0.71 and 0.83 of its settled value) in 4.5 to
7.4 minutes, so its limit is now 12 minutes instead of 8. The ringing was not examined again, so why the run
now finishes is not known. startup_slow still stopped with "timestep too
small": at 7.11 ms and 7.29 ms of the ramp at fast (xbias.xfd1), at 5.18 ms
at slow, -40 °C (xlc.xqd1) and at the first time point at slow, 125 °C.

Operating-point cost and direct Newton
--------------------------------------

Failure: the clean-clone run of fc36f06 took about 340 CPU-minutes; an ac run
took about 48 s, most of it in the operating point. Cause: the whole filter
has 9,025 equations and 1,211 OSDI devices, and every operating point goes
through dynamic gmin stepping (3,444 iterations, 17 s to 20 s). Direct Newton
fails at the first iteration with NaN: one diode-connected hv NMOS fed by an
ideal 10 µA source already does, because the kit's PSP model has no
junction limiting. Nodesets on the bias lines made the search fail
altogether. So direct Newton is not possible for this circuit, and the cost
was cut in the benches instead: each ac, noise and boost deck runs its
analyses on one operating point without an explicit op first (ac 40.7 s to
18.9 s), and each transient is only as long as its measurement (step: edge
at 10 ns, 170 ns; thd: 0.6 µs with two periods; power: 0.4 µs averaged over
0.2 µs to 0.4 µs). The thd and power figures moved by under 0.06 % of
themselves (tt: 0.1962 % THD, 40.02 mW). thd, power and
vce keep an explicit op: a tone read through the bias probe's current picked
up its ripple (0.210 % THD).

Not met: the clean-clone run of c6078a2 took 279 CPU-minutes (37.2 minutes
on 8 cores) against 200, that of 23188e1 359. Since then 17 mismatch samples
instead of 44 run to their time-outs, the startup bench finishes, and the
row gd_variation_ranges adds 36 ac runs (an ac run from 1 kHz takes about
35 s alone). The samples are the mismatch work's; the whole run stays in
``signoff/pending``.

Compressor emitter loop
-----------------------

Failure: the compressor's emitter loop had no row (design review R37).
Fix: naglad_logcomp brings the loop out as ve_sense and ve_drive, the loops
bench breaks it with the same Middlebrook injection as the other three, and
the project row in_ve_loop_pm prints its margin. ``signoff sim`` loops,
nominal: 61.1° at tt (crossover 3.24 GHz), 60.5° at slow, 61.4° at fast.


Tap follower's VCE on the square wave at boost code 0
-----------------------------------------------------

Failure: on the vce bench's square wave (±0.9 I_in0, 5 MHz, 1 ns edges) at
boost code 0, fast, 3.6 V, -40 °C, code 8, the boost tap's loop follower
xlad.xtap.xqf reached 1.523 V of VCE (the vce_square deck run by hand
without a time limit, before the fix). The vce bench runs that square only
at boost code 3.

Cause, from that run's waveforms: at boost code 0 the tap is biased by its
0.4 µA trickle alone, and on the square's edges the ladder nodes that drive
its bases swing far (x5 and x6 between 0.67 V and 1.31 V). The tap's loop
gives way: from 200 ns on the loop node loop_sense sits at -0.02 V to
0.04 V against 0.50 V at DC, and the follower's base at 0.36 V to 0.81 V
against 1.31 V. With the follower off, its cascode xmf2 carries no current,
and the follower's collector cf rose from 1.23 V to 1.51 V, vrc less the
cascode's threshold.

Attempts (hand decks of the vce_square netlist unless named):

1. A clamp NMOS on loop_sense with its gate on vcl, as in the E cells
   (1 µm by 0.6 µm): the follower fell to 1.33 V (worst HBT 1.473 V,
   xlc.xqa1), but the whole filter found no operating point at ss, 3.6 V,
   -40 °C, codes 8 and 15, and at ff, 3.6 V, 125 °C, boost code 0 the clamp
   drew 10.5 µA of the loop sink's 39 µA at DC.
2. A unit sink (naglad_nsrc on vnf) bleeding cf: the follower 1.24 V (worst
   1.396 V, xqa1), and ss, 3.6 V, -40 °C converged. But at ss, 3.0 V,
   125 °C, boost code 3, code 15 the tap reference's current fell from
   127.6 µA to 97.9 µA (next paragraph).
3. A 0.5 µm by 4 µm bleed on vnf: the follower 1.35 V, worst 1.402 V at
   code 8 and 1.450 V at code 15 (xqa1, fast, -40 °C), but the operating
   point was not found at tt, 3.6 V, 125 °C, codes 8 and 15, nor at fast,
   125 °C, code 8 (``signoff sim`` vce_square). A 0.5 µm by 100 µm NMOS
   with its gate on vdd, and the same bleed into loop_sense instead of
   ground, failed at tt, 125 °C, code 8 alike; the unit sink of attempt 2
   failed at tt, 125 °C, code 15.

Kept: a 0.5 µm by 10 µm bleed on vnf from cf (0.8 µA to 1.9 µA over the
corners), which keeps the cascode on and holds cf about 0.14 V above its DC
level when the follower turns off. Which of these sizes lets the operating
point be found is not explained; the search is as sensitive here as in the
entries above. The kept one converged at all 57 points of a hand sweep of
operating points (the 36 points of gd_variation_ranges, each corner's own
point at codes 0, 8 and 15 and boost codes 0 and 3, the same at 3.6 V, and
this row's 12 points). ``signoff sim`` vce_square, all 12 points: at most
1.467 V at tt, 1.455 V at slow and 1.450 V at fast, each at the compressor's
xqa1 at -40 °C (1.327 V to 1.426 V at 125 °C, at E-cell devices); the tap's
follower at most 1.382 V (fast, -40 °C, code 8). Its loop still gives way
there, so the tap's output on that square is not the designed one; only
VCE is judged. The headroom bench at ss, 3.0 V, 125 °C and ff, 3.6 V, -40 °C,
code 15 is unchanged but for the follower (VCE 0.768 V to 0.764 V); the
table below is regenerated from those two runs. The added device shifts the
kit's mismatch draws of every device after it in the netlist, so the
clean-clone run of f306e76 drew other samples (``signoff/pending`` gives
their figures); the circuit without the bleed, with an inert device of its
size in its place, gave the same gain at 11 of the 12 tt, code 8 samples to
1 mdB (the twelfth found no operating point in its time).

Found on the way, not mended: at ss, 3.0 V, 125 °C, boost code 3 the
follower runs saturated (VCE 0.009 V, base-collector 0.80 V forward), so
of the 159.5 µA that the vpk units feed the tap at code 15 its reference
takes 126.5 µA and the follower's base the rest (this bleed takes 1.1 µA
of it). No row runs boost code 3 at that crossing; it stands in
``signoff/pending`` (naglad_tap_follower).

Input loop margin at code 15
----------------------------

Failure: the project row in_loop_pm_codes (the input loop's phase margin at
codes 0, 8 and 15) read 44.2° at tt, 44.7° at slow and 44.2° at fast at
code 15, against 58.5° to 58.9° at code 0 (``signoff sim`` loops, nominal);
41.0° at ff, bcs, 3.6 V, -40 °C, code 15 (hand deck of the loops netlist).
The locked row in_loop_pm runs at code 8 alone, where the loop had 51°.

Cause: a hand deck of the loops netlist at tt with a 0 V probe in each
branch at the loop amplifier's output node b. The injection array xqj has
its base on b and its emitter on the ladder's node 1, so it is an emitter
follower into node 1's capacitance. At code 15 its 40 mS lets node 1 follow
b to 1 GHz (-0.1 dB there, against -15 dB at code 0), and its base
admittance has a real part of -1.3 mS at 1.5 GHz (+0.4 mS at code 0),
against xrz's 6.1 mS; the other branches at b do not move with the code.
So the pole at b loses damping, and b over the amplifier's input lags 12°
more at 1.5 GHz at code 15 than at code 0. A base resistor on each xqj
would cure it but adds its noise straight to the injection (2 gm R of the
injection's shot noise, about 8 at code 15 for 100 Ω in all), so it was not tried.

Attempts (hand decks of the loops and ac netlists, and the 57 operating
points of the sweep in the entry on the tap follower above):

1. A series 460 Ω (rppd 1 µm by 1.5 µm) and 0.8 pF from b to ground, zero
   near 430 MHz: 56.3° at tt, code 15, 53.1° at ff, -40 °C, 3.6 V, and
   gd_variation at fast, code 15 7.85 %. But the whole filter found no
   operating point at tt, 3.6 V, 125 °C, code 0, in four placements (either
   device on b, at the top of the compressor or beside xrz).
2. xrz 2.5 µm wide (about 130 Ω against 165 Ω): 54.7° to 55.1° at the three
   corners and 51.2° at ff, -40 °C, and all 57 points converged. But the
   passband loop gain fell 1.1 dB at 100 MHz, and ``signoff sim`` read
   gd_variation at fast, code 15 8.19 % (7.71 % before: the row missed),
   gd_variation_ranges 10.26 % at worst (9.76 %), vce_max at tt 1.463 V at
   xlc.xqin1 (1.328 V) and vce_square_boost0 1.491 V at tt. xrz 3 µm wide
   gave 59.9° at worst but no operating point at 9 of the 57 points.
3. The loop amplifier's tail at 12 units and its load at 6, with xrz at
   2.5 µm, to keep the passband gain: 48.6° at tt, code 15, and no operating
   point at ff, -40 °C, 3.6 V.

Kept: the input node's damping resistor xrd at 2 µm by 2 µm (about 300 Ω
against 590 Ω). Above its corner the input node looks into xrd, so the loop
gain at crossover falls and the crossover moves under the pole at b
(1.55 GHz to 1.36 GHz at tt, code 15), while below 200 MHz the pair is
nearly all xcd and the passband loop gain stays. All 57 points converged.
``signoff sim`` of this revision, nominal: in_loop_pm_codes 62.5 / 55.3 /
49.1° at tt, 62.8 / 55.7 / 49.6° at slow and 62.3 / 55.0 / 48.5° at fast
(codes 0 / 8 / 15); 45.8° at ff, -40 °C, 3.6 V, code 15 (hand deck). Every
row holds where it held, but the damped loop took part of the delay
flatness at fast, code 15: gd_variation 7.96 % (7.71 %), and
gd_variation_ranges 9.67 / 8.86 / 9.91 % at worst (9.28 / 8.87 / 9.76 %).
Each of the damping changes tried raised that figure, so the filter at fast,
code 15 takes a part of its flat delay from the input loop's peaking. The
input loop keeps its margin over 45° but not the architecture's 60° budget at
codes 8 and 15. The headroom bench at both ends gives the figures of the
headroom table above (only the names of equal devices differ).
