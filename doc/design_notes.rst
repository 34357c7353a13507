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
