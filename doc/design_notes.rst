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
fast, gain -3.4 dB and -32 dB), and a 40 µm cascode holds them out of
saturation (tt code 15: 134.9 MHz, -0.17 dB). An 80 µm cascode again stopped
convergence at tt. This sensitivity is why naglad_operating_point_slow is
pending.

Slow corner has no operating point
----------------------------------

At ss, wcs, 3.0 V and -40 °C, every whole-filter run tried (codes 0 and 8)
fails gmin and source stepping and falls back to the transient operating
point after about 7 minutes. The bias block alone converges there (r0 at
1.14 V, vcr 0.43 V above it). The mechanism was not isolated in this
revision.

Supply ramp stops near 1.7 V
----------------------------

The 100 µs supply-ramp transient of the whole filter stops at 52.8 µs
(vdd = 1.74 V) with "timestep too small". The failing instance was first
xout.xrq3, then xref.xq1 with self-heating off, then xbias.xqa. At that
moment xqa carried only gate leakage, because the reference output was still
off. Single-emitter HBTs were made Nx = 2 and xqa got a sub-microampere
trickle, after which the same stop moved to xlc.xqin1 at the same instant.
The reference alone starts cleanly in its block testbench, so the stop comes
from the rest of the filter during its turn-on.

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
