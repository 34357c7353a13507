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

The 100 µs supply-ramp transient of the whole filter stops at 52.8 µs
(vdd = 1.74 V) with "timestep too small". The failing instance was first
xout.xrq3, then xref.xq1 with self-heating off, then xbias.xqa. At that
moment xqa carried only gate leakage, because the reference output was still
off. Single-emitter HBTs were made Nx = 2 and xqa got a sub-microampere
trickle, after which the same stop moved to xlc.xqin1 at the same instant.
The reference alone starts cleanly in its block testbench. At the stop the
input loop's setpoint vset is still near 0.1 V, because the level chain comes
up last, so the loop has pulled iin and the bench's 100 nF coupling capacitor
down to 0.28 V with the input HBT saturated, and iin is then rising at
0.3 V/µs. With a 100 fF coupling capacitor (a diagnostic run only) the ramp
passes this point. The fix belongs in the start-up order of the input loop
and is not made yet.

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
