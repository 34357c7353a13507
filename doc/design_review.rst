Design review
=============

The plan was broken by reading before any circuit was drawn. Each row gives
the case that failed, its severity, the fix now in the design, and the bench
or row that covers it. "Pending" means the covering bench or row is listed in
``signoff/pending`` and does not hold yet.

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
     - noise bench (dynamic_range, pending) and its list of the five
       largest contributors
   * - R2
     - The output-noise count of 11 × 2qIo was too low. Counted per device
       it is about 17, which gives 46.4 dB typical and 45.7 dB slow.
     - serious
     - Each node's level shift is shared by the cells that read it, bias
       sources are degenerated, and a larger C_u or a geometric DAC law is
       the next lever.
     - dynamic_range at every corner (pending)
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
     - boost_max and vce_max with 2 kΩ to vdd (pending)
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
     - naglad_vce_boost (pending)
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
