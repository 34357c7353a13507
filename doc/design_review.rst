Design review
=============

The plan was broken by reading before any circuit was drawn. Each row gives
the case that failed, its severity, the fix now in the design, and the bench
or row that covers it. "Pending" means the covering bench or row is listed in
``signoff/pending`` and does not hold yet. Rows R1 to R25 and R26 to R42
follow the numbering of the design review; rows D1 to D8 are the project's
own findings while building the first cut's start-up and loops (numbered R26
to R33 before the design review's later findings took those numbers).

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Noise common to the bias reaches iout at unity gain through I_out0.
       A ΔVBE core multiplied to Io(8) gives about 25 × 2qIo at iout and
       42.5 dB of dynamic range.
     - blocking
     - Every bias line passes an rppd and cap_cmim lowpass below 200 kHz,
       and bias noise has its own budget line (1 × 2qIo).
     - noise bench (dynamic_range) and its list of the five
       largest contributors
   * - R2
     - The output-noise count of 11 × 2qIo was too low. Counted per device
       it is about 17, which gives 46.4 dB typical and 45.7 dB slow.
     - serious
     - Each node's level shift is shared by the cells that read it, bias
       sources are degenerated, and a larger C_u or a geometric DAC law is
       the next lever.
     - dynamic_range at every corner (47.4 dB worst, at slow)
   * - R3
     - Signal-path hv PMOS mirrors put a pole near 3 to 12 fc and raise fc
       by up to 15 %.
     - serious
     - Sourcing terms are emitter followers. The one signal mirror (the V5
       tap) is short and degenerated.
     - fc_low at fast and -40 °C, gd_variation at code 15, model_fc
       (pending)
   * - R4
     - With the V5 mirror's drain on iout, a 500 Ω load puts it in triode
       and boost falls to 4.25 dB. Tap collectors on iout see VCE near
       3.2 V.
     - serious
     - The expander and all taps sum at the source of one hv NMOS output
       cascode near 1 V. Only its drain faces iout.
     - boost_max and vce_max with 2 kΩ to vdd
   * - R5
     - A plain input diode is 160 Ω at code 8 and swings 105 to 314 Ω, so a
       1 kΩ source gives -1.31 dB and 1.57 % THD.
     - serious
     - An Enz-Punzenberger loop holds the input below 20 Ω. Every bench
       drives iin through an AC-coupled Norton source of 20 kΩ and 0.3 pF.
     - gain, thd, in_loop_pm
   * - R6
     - The self-biased PTAT loop has a loop gain of -9.8 dB at DC and never
       crosses unity, so its phase margin cannot be measured.
     - serious
     - An error amplifier biased from the core closes the ΔVBE loop, with a
       start-up circuit for the zero state.
     - ref_loop_pm and startup at every corner
   * - R7
     - With I_in0 = Io(code), a tone sized for m = 0.5 at code 8 is m = 2.1
       at code 0 and cuts the compressor off.
     - serious
     - I_in0 and I_out0 are fixed at 165 µA, and the injection and expander
       scale by Io/I_in0 and I_out0/Io.
     - gain at code 8; the overload recovery run is not written yet
   * - R8
     - The V5 inversion mirror's pole at 5 to 6 ωc lowers boost to 5.5 dB
       and raises the boosted group-delay variation to 7 to 8.5 %.
     - minor
     - The mirror is short and degenerated, and the boost bench prints the
       group-delay variation at boost 3.
     - boost_max, printed gd_var_boost_pct
   * - R9
     - Emitter-resistance droop reaches 4.7 % at Nx = 8, wcs and -40 °C.
     - minor
     - The tuning law carries 5 %, and Nx = 8 keeps re·I below 0.05 VT at
       code 15.
     - fc_high at slow and -40 °C
   * - R10
     - No listed run simulated the extracted output section.
     - minor
     - Once drawn, naglad_out gets its own analog configuration, and the
       whole filter simulates its extracted netlist.
     - naglad_out_layout (pending)

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - At code 0, boost 3 and 3.6 V, a ±150 µA square wave at iin makes the
       boosted output undershoot by about 22 % of the step, so the current
       through the output cascode reverses. The V5 mirror then charges the
       summing node past 2 V and tap and expander HBTs see VCE above 1.5 V.
     - serious
     - A clamp on the summing node takes the excess mirror current to vss
       and holds the node below 1.4 V. The vce bench must run boost codes 0
       and 3 and this square wave at code 0.
     - vce_max: the vce bench runs boost codes 0 and 3 and this square
       wave at code 0
   * - S2
     - Swapping the weights of fc_code[0] and fc_code[2] leaves codes 0, 8
       and 15 correct, which are the only codes any row uses, while code 1
       gives 55 MHz and code 4 gives 29 MHz. Swapped boost bits likewise
       pass.
     - serious
     - A DC bench of naglad_dac with naglad_bias over all 16 cutoff codes
       and 4 boost codes holds each ratio to the planned law.
     - naglad_dac_law (pending)
   * - S3
     - I_in0 is PTAT and falls to about 116 µA at the slow corner, so a
       140 µA input peak allowed by the port table cuts off the compressor,
       and the output DC moves from 116 to 243 µA over corners.
     - serious
     - The ports table must give the minimum and maximum of I_in0 and
       I_out0 over corners, and a THD row must run at a stated absolute
       input current.
     - naglad_input_range (pending)
   * - S4
     - The only start-up test is a 100 µs ramp, whose displacement current
       through 5 pF (150 nA) can start the core even with a broken
       start-up branch. A 10 ms ramp at -40 °C can leave the reference off.
     - serious
     - A binding start-up row for naglad_ref with a 10 ms ramp at -40 and
       125 °C, and a run at constant supply that shows the start-up branch
       leaves the zero state.
     - naglad_startup_slow_ramp (pending)

Findings on the first cut
-------------------------

These come from simulations of the first cut at tt, slow and fast. "Pending"
again means that the covering row is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The followers' shared collector rail was also the input loop's
       setpoint, so its swing reached iin (10.6 % and 15.3 % group-delay
       variation at codes 8 and 15). The whole filter reached an operating
       point only from an interpolated guess, because vnu was made from vpu
       through a replica chain on the filtered r0 gate and the 100 kΩ line
       filters collapsed the lines under gmin stepping.
     - blocking
     - The input loop takes its setpoint from vset, which carries no signal
       current: one fixed unit into 9.7 kΩ above r0, so it is tied to r0 by
       construction and never sits below it, even during a supply ramp. vpu
       is the DAC's own cascoded diode, vnu and vnf are one mirror from it
       and from vpf, every line is filtered by a capacitor at its diode
       node, and the collector rail is a follower on the r0 level chain.
       The guess and its generator are removed.
     - every bench at tt, slow and fast in CI, whose scripts fail on the
       transient fallback; mismatch samples that still fall back are
       listed in ``signoff/pending``
   * - R12
     - The input loop's 21 MHz compensation zero left a pole-zero doublet and
       1.7 % of step overshoot against 0.06 % with a flat compressor.
     - serious
     - The input loop is loaded resistively into a replica of the up-shift
       diode, with no RC zero. Step overshoot at code 8 is now 0.12 %.
     - step_tt; in_loop_pm
   * - R13
     - The E cell drove its sink device straight from the reference
       collector, which added group delay and raised fc by 3 %.
     - serious
     - An npn follower drives the loop device's gate.
     - gd_variation at codes 8 and 15 (pending at fast, code 15)
   * - R14
     - The expander pair was twelve times the input HBT's size, so the input's
       re·I distortion was not cancelled (0.90 % THD at tt).
     - serious
     - The input HBT and both expander devices are Nx = 24 at 330 µA.
       THD at code 8 is 0.22 % at tt, 0.18 % at slow and 0.40 % at fast.
     - thd at every corner (pending under mismatch)
   * - R15
     - The reference amplifier's noise passed the 160 kHz line filters and
       reached iout through I_out0.
     - serious
     - The reference's output gate line has a 9.7 MΩ rhigh and 40 pF filter
       near 400 Hz, outside its loop, with a start-up bypass.
     - dynamic_range (48.3 dB at tt, 47.4 dB at slow)
   * - R16
     - The up-shift diodes at Io/4 and C_u = 11.5 pF left no margin on
       dynamic range.
     - serious
     - Up-shift diodes carry Io at the followers' density, and every current
       and capacitance is doubled (C_u = 23 pF, I_in0 = I_out0 = 330 µA).
       Power at code 8, boost 3 is 37.5 mW.
     - dynamic_range, power
   * - R17
     - At boost code 0 the tap reference saturated and its gate line floated.
     - serious
     - The tap reference sits under a collector cascode with a loop follower,
       and a long PMOS holds vpk near vdd when the DAC leaves it open.
     - vce_max at boost 0 and 3, boost_max (6.06 dB at tt, code 8)
   * - R18
     - A bench printed figures of a dead circuit after ngspice's transient
       fallback.
     - blocking
     - Every bench prints I_in0 and the reference current from probes on
       the lines, and its script fails on the fallback's log lines and on
       out-of-range currents (and, for THD, on a missing fundamental).
     - tests/test_post.py; every bench
   * - R19
     - Noise was integrated on the load voltage to its own cutoff, from an
       unstated start.
     - serious
     - The noise bench senses the output current itself and integrates
       from 1 kHz to the output current's cutoff.
     - noise bench, tests/test_post.py
   * - R20
     - Group delay was read at 40 points a decade and the measurement tests
       missed real cases.
     - minor
     - 200 points a decade, and tests with a seventh-order response, a
       variable-step transient, a boosted response, dead-circuit logs and
       raw-file cases for every bench script.
     - pytest
   * - R21
     - C5 sized as C1 drove the first cut into a limit cycle.
     - serious
     - R11 and R13. The same fault now settles with 3.6 % overshoot and is
       caught by gd_variation. The fourteen runs with each ladder capacitor
       at 80 % and 120 % all settle (design notes).
     - planted fault; ``benches/ladder_stability.cir`` (a design record,
       not a row)
   * - R22
     - With the loop follower, the E-cell reference sees VGS + 2 VBE - r0,
       up to 1.59 V at slow and code 15.
     - blocking
     - Every E-cell and tap reference has its own hv NMOS collector cascode.
       Its gate is the collector rail, because a separate high-impedance
       gate line stopped the whole filter from converging (design notes).
     - vce_max
   * - R23
     - The expander pair's base-resistance noise was missing from the budget.
     - minor
     - Nx = 24 keeps each device at 0.13 × 2qIo.
     - dynamic_range_stretch (47.4 dB at slow, not met; a stretch row)
   * - R24
     - A bypass driven by the start-up detector released the reference
       filter early.
     - minor
     - A detector releases the bypass at 97 % of the final core current.
     - startup (pending: the whole-filter ramp stops at 52.8 µs)
   * - R25
     - At 125 °C the E-cell and expander references saturated, because their
       collectors sat at an NMOS gate-source voltage.
     - blocking
     - Collector cascodes (R22) and an expander reference cascode on a
       replica gate. At code 15 the E-cell references still sit at VCE
       0.12 V to 0.16 V at every corner, and at 125 °C this spoils the
       group delay (design notes).
     - gain, fc_low and fc_high at fast
   * - D1
     - Every E-cell loop crossed near 2.6 GHz with no phase margin, and a
       lone E cell oscillated after a kick. The filter's own benches step too
       coarsely to show it; the supply-ramp transient did.
     - blocking
     - 0.25 pF on the loop node: 48° to 60° at every code and corner run
       (a second follower unit added margin but let the follower see 1.62 V
       in a full-scale step).
     - ecell_loop_pm on ``benches/cell_loops.cir``
   * - D2
     - The boost tap's loop had 13° to 22° of phase margin.
     - serious
     - 0.1 pF on its loop node: 59° to 61° at boost code 3 over the
       corners.
     - tap_loop_pm on ``benches/cell_loops.cir``
   * - D3
     - During a supply ramp every loop railed near 1.7 V of supply, and the
       whole-filter transient stopped there.
     - serious
     - A power-on hold keeps the source gate lines at vdd while the supply
       rises. It is referenced to a replica diode, so it is off at DC and
       under gmin stepping.
     - startup

Review of the power-on hold and the loop compensation
-----------------------------------------------------

The hold and the E-cell and tap compensation were reviewed again by schematic
simulation at tt, slow, fast and the crossed corners, on a single-stage hold
(every line released at once) and E cells with 0.2 pF and a follower at Io/4.
The hold now releases the fixed lines about 10 µs before the code lines, and
the E cells have 0.25 pF and a follower at Io/8.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D4
     - The hold reacts to the supply's slope, not its level, so it stays off
       on ramps slower than about 150 µs. At tt, code 8 the whole-filter ramp
       stops at 204 µs (2.25 V) on a 300 µs ramp and at 691 µs (2.28 V) on a
       1 ms ramp.
     - serious
     - None yet. A level-released hold (the reference's settling detector
       plus a delay) is the suggested fix; a detector-driven hold broke the
       operating point before (design notes).
     - startup_slow (pending, not built)
   * - D5
     - A supply step within the rated range turns the hold on again. At slow
       a step from 3.0 V to 3.6 V in 1 µs drops the output from 225.6 µA to
       0 for 36 µs, after which it recovers.
     - moderate
     - None yet. A latch that arms the hold once per power-up is the
       suggested fix.
     - no row (the specification has no supply-step row)
   * - D6
     - With one hold for all three lines, the fixed line came back to 85 %
       while the code line was still at 0.7 %, so the release order was left
       to the switch currents.
     - moderate
     - The code lines now have their own hold node, released about 10 µs
       after the fixed lines, the order that passed with ideal sources (the
       reverse order stopped the transient).
     - startup
   * - D7
     - The E-cell loop margin dipped to 43.5° at 0.5 % of the code-8
       current, which the lines pass only while they come up; the cell's
       comment claimed 46° at 1.5 %.
     - minor
     - The comment now states only the figures of the codes. The loop does
       not oscillate there.
     - ecell_loop_pm (at the codes only)
   * - D8
     - The E-cell loop misses the architecture's 60° loop budget at every
       code below 15 (49.4° at fast, -40 °C, 3.6 V, code 0; 51.8° at tt,
       code 0).
     - minor
     - None; the row asks 45°. Recorded with the other missed budgets in
       the design notes.
     - ecell_loop_pm

Review of the repaired filter and of the third revision
-------------------------------------------------------

These are the design review's findings R26 to R42, in the project's words,
with the state of each in this revision. Figures named "nominal" come from
``signoff sim`` runs without mismatch samples; the mismatch rows are run
with their samples only by the whole sign-off.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - Under mismatch the passband gain follows the output DC (-3.64 to
       +2.46 dB over 12 samples at tt, code 8), moved by the E-cell pairs
       and the compressor.
     - blocking
     - Not built yet: an output level loop on a replica of the expander.
     - gain with its samples (pending), a level-loop margin row (not built)
   * - R27
     - Under mismatch the cutoff moves by up to 40 %: the reference current,
       the up-shift diodes and followers, and the E-cell pairs.
     - blocking
     - Not built yet: unit-instance devices, a 3 % reference and a
       recentred tuning law.
     - fc_low and fc_high with their samples (pending)
   * - R28
     - At slow, 125 °C, code 15 the E-cell loop followers (collectors on
       vcr) and references saturated: 33.15 MHz, -25.9 dB.
     - blocking
     - Every collector level follows its HBT: reference cascodes on vrc
       (gr0 filtered), follower and injection cascodes on vfc (r0 + VBE +
       VGS), loop followers on vrc, 16 µm source units. Nominal at slow,
       code 15: 116.4 MHz, -0.07 dB (-40 °C), 114.3 MHz, +0.88 dB
       (125 °C).
     - fc_high at slow and tt, both temperatures; the headroom table in
       the design notes
   * - R29
     - Group delay at fast, code 15 (11.25 %) followed the E-cell loop's
       speed.
     - serious
     - An npn loop device at 2 Io with no level shift and 1.5 pF on k;
       the code lines' gate lines carry 40 pF against the wider units'
       coupling. Nominal 7.64 % at fast, code 15; E-cell margin 45.8°
       there.
     - gd_variation at codes 0, 8, 15; ecell_loop_pm
   * - R30
     - Fast at -40 °C reached no operating point.
     - serious
     - After the collector-level repair, the hold's resistor as an NMOS,
       a sink side on r0 and the clamp line on a copy of r0, all 54
       whole-filter points tried converge in 18 s to 36 s, fast at -40 °C
       among them. Which change removed the earlier failure was not
       isolated.
     - fc_low and fc_high at fast, -40 °C
   * - R31
     - The slope-triggered hold cannot cover a slow ramp.
     - blocking
     - ``naglad_por``: a supply-level detector with hysteresis holds the
       three source gate lines at vdd until about 2.6 V and releases the
       code lines after the fixed line, their switches ramped by a Miller
       capacitor. The 100 µs ramp passes at tt in a hand deck, but the
       ladder rings for about 2.5 µs as the code lines come up and the run
       takes 25.6 minutes, and every 10 ms ramp stopped at the release
       (clean-clone runs of 2516655 and 23188e1; design notes, Power-on and the
       code-line release).
     - startup and startup_slow (both pending)
   * - R32
     - The startup row printed the reference current ratio, not ΔVBE over
       VT·ln 8.
     - serious
     - The startup bench prints ptat_ratio as the core's ΔVBE over
       VT·ln 8 at the end of the ramp (a B source on the core's nodes), and
       the Io ratio at 150 µs as a second figure.
     - startup (pending)
   * - R33
     - vce_max at fast had 2 mV of margin (input HBT on the square wave's
       edge; tap follower at boost 0).
     - serious
     - Tap follower cascode on vrc; E-cell follower cascode on vrc with a
       clamp on loop_sense. Nominal 1.327 V at tt, 1.455 V at slow
       (compressor xqa1 on the edge) and 1.429 V at fast (an E-cell
       reference on the edge): the row is met, the 100 mV margin is not at
       slow and fast after three recorded attempts (design notes).
     - vce_max with the square wave
   * - R34
     - ``make test`` used the system python without scipy or pytest.
     - serious
     - ``make test`` builds and uses the project's venv, as ``make demo``
       does.
     - the clean-clone run of ``.ci/run`` with an empty HOME
   * - R35
     - Six mutations of the measurement scripts survived, and step_tt
       passed an inverted path.
     - serious
     - A test for each survivor (vce_max taking the minimum, its missing
       run, the noise signal frequency, "timestep too small" in the
       fallback marks, the loop figure read from another loop's files);
       step checks its sign and size against the gain row.
     - pytest
   * - R36
     - Documents disagreed with the runs, and the notes read as a diary.
     - minor
     - The notes keep failure, cause, fix and run for each entry; the
       start-up diary is condensed into one entry and the power-on, the
       operating-point cost and the emitter loop have their own.
     - reading
   * - R37
     - The compressor's emitter loop had no row.
     - minor
     - The loop is brought out as ve_sense and ve_drive and broken in the
       loops bench: 61.1° at tt, 60.5° at slow, 61.4° at fast
       (``signoff sim`` loops, nominal).
     - in_ve_loop_pm
   * - R38
     - A level loop's replica ratio becomes the gain error.
     - blocking
     - Not built yet (with R26).
     - gain with its samples (pending)
   * - R39
     - Under mismatch the boost taps' DC bypasses the loop.
     - serious
     - Not built yet (with R26).
     - gain_boost (not built)
   * - R40
     - Replica stacks had no headroom at slow, 125 °C; a 4 µm unit needed
       its gate 2.32 V under vdd.
     - blocking
     - 16 µm units. The vfc stack is still fed from fixed-line units, and
       at slow, 125 °C they read 10.6 % low (headroom table); vfc sags by a
       few tens of millivolts and the followers keep 0.48 V.
     - the headroom table; fc_high and gain at slow, 125 °C
   * - R41
     - A level loop acting on a clipped input would step the gain.
     - serious
     - Not built yet (with R26).
     - overload and code_step (not built)
   * - R42
     - The power-on release could exceed 3.0 V under mismatch.
     - serious
     - The pair is eight Nx = 2 instances against sixteen Nx = 8, with
       wide emitter resistors: 12 samples at each corner and temperature
       release at 2.517 V to 2.701 V (clean-clone run of 23188e1).
     - por_release
   * - R43
     - Read from 1 kHz, group delay varied 10.9 % at tt, code 8: a
       doublet from signal on the one-unit code lines.
     - serious
     - Eight-unit code-line diodes, the DAC at Io, the load replica off r0.
     - gd_variation, gd_variation_ranges
   * - R50
     - At 3.0 V, 125 °C, code 15, delay varied 9.8 %: the level chain
       outran the reference cell; r0 fell 0.14 V.
     - serious
     - Not fixed. Ending the chain at gr0 cured it, but no clamp level
       tried kept every operating point.
     - gd_variation_ranges (pending)
   * - R58
     - At boost code 0 the square wave's edges turn the tap's loop
       follower off; its collector rose to 1.52 V of VCE (fast, -40 °C).
     - minor
     - A 0.5 µm by 10 µm bleed keeps its cascode on.
     - vce_square_boost0
   * - R59
     - At code 15 the injection array, an emitter follower into node 1,
       loads b with negative conductance: input loop 44.2° (tt).
     - minor
     - xrd at 300 Ω lowers the crossover under that pole.
     - in_loop_pm_codes

Review of the code-line change
------------------------------

One fresh reviewer read the change against the specification and the
architecture, with two single-thread runs of their own.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R44
     - gd_variation_ranges reads 8.6 % to 9.8 % at code 15, 3.0 V,
       125 °C and was not on the pending list.
     - blocking
     - Listed as pending with its figures. The cause there is r0's level
       (R50), not the high-frequency shape.
     - gd_variation_ranges (pending)
   * - R45
     - Power at tt, code 8, boost code 3 rose by 2.5 mW to 42.8 mW, over
       the 42 mW budget; the DAC's dump side draws Io(15) at every code.
     - minor
     - None; the 50 mW row holds (43.1 mW with vcz). Recorded in the
       design notes.
     - power
   * - R46
     - The new row adds 36 ac runs (about 20 CPU-minutes), six of them
       the nominal points that gd_variation already runs.
     - minor
     - None; the row stays whole so that one line reads the ranges. The
       CPU item in pending counts it.
     - CI time (pending)
   * - R47
     - Dividing by the input current also drops the source's 0.3 pF
       against the input impedance: at fast, 125 °C, 3.0 V, code 15, fc
       moves 1.3 % and the delay variation 0.3 point.
     - minor
     - Cutoff and gain are read over the source current as before; only
       the delay is read over the input current.
     - ac bench (fc_low, fc_high, gain, gd_variation)
   * - R48
     - With the compressor's load replica on vcl, vcl carries 16.4 Ω times
       the input current, and its follower shares gr0 with r0's.
     - minor
     - The replica stands on vcz, its own follower. vcz still shares gr0.
     - gd_variation at code 15
   * - R49
     - The fixed lines keep a one-unit diode and their doublet: an ideal
       1 µF on vpf and vnf moves the low-frequency delay by 67 ps at fast,
       125 °C, 3.0 V, code 15.
     - minor
     - None yet; it becomes visible once the high-frequency cause is
       fixed.
     - gd_variation_ranges (pending)

Review of the level-chain attempts
----------------------------------

One fresh reviewer read the first attempt (vcr from two fixed units into a
resistor to r0) with three single-thread runs of its own. A second fresh
reviewer read the fourth (commit 0c8b688, the shift on its own reference
current into a copy of r0) without simulating. Neither attempt was kept.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R51
     - First attempt: the vce bench found no operating point at fast,
       code 15.
     - blocking
     - Not kept (design notes, attempts).
     - vce_max
   * - R52
     - First attempt: the headroom bench's save list named a removed sink,
       so pytest failed.
     - blocking
     - The save list is regenerated with every change of devices.
     - pytest
   * - R53
     - Only the ac bench had run on commit 0c8b688, and figures in the
       notes came from netlists that no longer held.
     - blocking
     - The clean-clone runs of 0c8b688 and d773fb9 ran every bench. Both
       left an operating point unfound, so the circuit is unchanged.
     - every row
   * - R54
     - First attempt: vcr's level depended on the output section's replica
       sink.
     - minor
     - Not kept.
     - vce_max
   * - R55
     - r0's sink-side PMOS (xpr0) conducts 23 to 26 µA at 125 °C, though
       its comment calls it off at DC.
     - minor
     - None yet. It carries under 4 % of r0's follower current.
     - none
   * - R56
     - Fourth attempt: at 3.0 V, 125 °C the shift's cell has about 0.1 V,
       so vcr falls toward isum and the clamp may leak into it.
     - serious
     - Not kept. Any clamp level kept must be checked there (thd at tt,
       3.0 V, 125 °C, and the headroom table).
     - none yet
   * - R57
     - The shift's comment said 27 kΩ and 0.42 V. It is 32 kΩ, 0.48 V at
       tt, 27 °C and 0.66 V at ff, 125 °C.
     - minor
     - Comment corrected.
     - none
