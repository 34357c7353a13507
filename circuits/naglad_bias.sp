* Naglad bias lines and rails

* unit sink for the fixed lines
.subckt naglad_bias_sink d vn vss
* same sizes as the DAC unit sink, 1.96 uA
xr s vss vss rppd w=0.5u l=20u
xm d vn s vss sg13_hv_nmos w=1u l=2u as=0.55p ad=0.55p ps=3.1u pd=3.1u
.ends naglad_bias_sink

* code lines
* Each line's diode is eight units at Io, against the one unit of a fixed
* line, because the units' gate-drain capacitance carries the signal of the
* nodes they feed onto the line, and a one-unit diode let that signal move
* every unit's current (design notes).
.subckt naglad_bias_code vpu vnu vnr vbe vdd vss
* source line, the DAC's Io into eight units
xd1 mp vpu vdd naglad_psrc
xd2 mp vpu vdd naglad_psrc
xd3 mp vpu vdd naglad_psrc
xd4 mp vpu vdd naglad_psrc
xd5 mp vpu vdd naglad_psrc
xd6 mp vpu vdd naglad_psrc
xd7 mp vpu vdd naglad_psrc
xd8 mp vpu vdd naglad_psrc
* eight times the fixed pair's xkp
xkp vpu vbe mp vdd sg13_hv_pmos w=160u l=0.5u ng=8 as=40p ad=38p ps=208u pd=198u
* 40 pF
xcp vpu vdd cap_cmim w=163u l=163u

* sink line, eight units into eight sinks
xs1 mn vpu vdd naglad_psrc
xs2 mn vpu vdd naglad_psrc
xs3 mn vpu vdd naglad_psrc
xs4 mn vpu vdd naglad_psrc
xs5 mn vpu vdd naglad_psrc
xs6 mn vpu vdd naglad_psrc
xs7 mn vpu vdd naglad_psrc
xs8 mn vpu vdd naglad_psrc
xkn vnu vbe mn vdd sg13_hv_pmos w=160u l=0.5u ng=8 as=40p ad=38p ps=208u pd=198u
xn1 vnu vnu vss naglad_nsrc
xn2 vnu vnu vss naglad_nsrc
xn3 vnu vnu vss naglad_nsrc
xn4 vnu vnu vss naglad_nsrc
xn5 vnu vnu vss naglad_nsrc
xn6 vnu vnu vss naglad_nsrc
xn7 vnu vnu vss naglad_nsrc
xn8 vnu vnu vss naglad_nsrc
xcn vnu vss cap_cmim w=163u l=163u

* return line, one unit's image
* The compressor's shift and load returns take their own line. On vnu they
* came up with the sinks ahead of r0's follower in the operating-point
* search, r0 fell under the x nodes, and the search failed at fast, code 8
* and at slow, code 15 (design notes). The returns sink from r0 and vcz, so
* the line's own signal reaches no log node.
xsr mr vpu vdd naglad_psrc
xkr vnr vbe mr vdd sg13_hv_pmos w=20u l=0.5u as=11p ad=11p ps=42u pd=42u
xdr vnr vnr vss naglad_nsrc
* 10 pF
xcr vnr vss cap_cmim w=82u l=82u
.ends naglad_bias_code

* cascoded PMOS diode and its NMOS image
* The gate line is the diode node itself and is filtered there, in the
* current domain. A series resistor between a diode and its line collapses
* the line under gmin stepping, so none is used.
.subckt naglad_bias_pair vp vn vbe vdd vss
xdp mp vp vdd naglad_psrc
* 20u holds a 1.27 V gate-source drop at 41 uA, so the diode drain sits near 2 V like the loads
xkp vp vbe mp vdd sg13_hv_pmos w=20u l=0.5u as=11p ad=11p ps=42u pd=42u
* 10 pF against about 5 kohm at the diode node, near 3 MHz
xcp vp vdd cap_cmim w=82u l=82u

* one mirror from the PMOS diode, so vn follows vp without a replica chain
xsp mn vp vdd naglad_psrc
xkn vn vbe mn vdd sg13_hv_pmos w=20u l=0.5u as=11p ad=11p ps=42u pd=42u
xdn vn vn vss naglad_nsrc
xcn vn vss cap_cmim w=82u l=82u
.ends naglad_bias_pair

* quiet level above r0
* One fixed unit into a resistor to r0 puts the line I_fix*R above r0 by
* construction, the same PTAT drop as the collector shift on xrsh, so the line
* can never sit below r0 and the log nodes, not even while the supply ramps. A
* follower from the level chain did: its 41 uA sink held it 0.6 V under the
* chain while the chain current was still small.
.subckt naglad_bias_level out r0 vpf vdd vss
xp out vpf vdd naglad_psrc
* 9.7 kohm, 0.40 V at 41.25 uA, the collector level's height above r0
xr out r0 vss rppd w=0.5u l=18.6u
* 20 pF across the resistor, near 0.8 MHz: the line follows r0 at every
* frequency and carries the unit's noise only below the corner
xc out r0 cap_cmim w=115u l=115u
.ends naglad_bias_level

.subckt naglad_bias vdd vss vpu vpk ifix ilvl vnu vnr vpf vnf r0 vcr vcg vset vrc vfc vcl vcz

* code lines, vpu straight from the DAC output
xu vpu vnu vnr vbe vdd vss naglad_bias_code

* boost line
* eight units share I_k, so each carries I_k/8
xdpk1 mpk vpk vdd naglad_psrc
xdpk2 mpk vpk vdd naglad_psrc
xdpk3 mpk vpk vdd naglad_psrc
xdpk4 mpk vpk vdd naglad_psrc
xdpk5 mpk vpk vdd naglad_psrc
xdpk6 mpk vpk vdd naglad_psrc
xdpk7 mpk vpk vdd naglad_psrc
xdpk8 mpk vpk vdd naglad_psrc
* eight times xkp
xkpk vpk vbe mpk vdd sg13_hv_pmos w=160u l=0.5u as=88p ad=88p ps=322u pd=322u
xcpk vpk vdd cap_cmim w=82u l=82u
* At boost code 0 the DAC leaves vpk open. This long device holds it near vdd
* with well under 1 uA, so the line never floats on leakage.
xpk vpk vss vdd vdd sg13_hv_pmos w=0.5u l=40u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* fixed current, 21 sinks against 8 (41.21 uA)
xf1 ifix ifix vss naglad_bias_sink
xf2 ifix ifix vss naglad_bias_sink
xf3 ifix ifix vss naglad_bias_sink
xf4 ifix ifix vss naglad_bias_sink
xf5 ifix ifix vss naglad_bias_sink
xf6 ifix ifix vss naglad_bias_sink
xf7 ifix ifix vss naglad_bias_sink
xf8 ifix ifix vss naglad_bias_sink
xcfx ifix vss cap_cmim w=40u l=40u
xg1 vpf ifix vss naglad_bias_sink
xg2 vpf ifix vss naglad_bias_sink
xg3 vpf ifix vss naglad_bias_sink
xg4 vpf ifix vss naglad_bias_sink
xg5 vpf ifix vss naglad_bias_sink
xg6 vpf ifix vss naglad_bias_sink
xg7 vpf ifix vss naglad_bias_sink
xg8 vpf ifix vss naglad_bias_sink
xg9 vpf ifix vss naglad_bias_sink
xg10 vpf ifix vss naglad_bias_sink
xg11 vpf ifix vss naglad_bias_sink
xg12 vpf ifix vss naglad_bias_sink
xg13 vpf ifix vss naglad_bias_sink
xg14 vpf ifix vss naglad_bias_sink
xg15 vpf ifix vss naglad_bias_sink
xg16 vpf ifix vss naglad_bias_sink
xg17 vpf ifix vss naglad_bias_sink
xg18 vpf ifix vss naglad_bias_sink
xg19 vpf ifix vss naglad_bias_sink
xg20 vpf ifix vss naglad_bias_sink
xg21 vpf ifix vss naglad_bias_sink

* fixed lines
xf vpf vnf vbe vdd vss naglad_bias_pair

* level chain
* ilvl feeds, from the top: the shift to the collector level, the follower
* replica at r0 and a VBE plus a PTAT drop, so every level rides on r0.
xqa vbe vbe vss vss npn13G2 Nx=2
* Trickle below 1 uA keeps xqa biased while ilvl is still off during a supply
* ramp. At picoamps, on gate leakage alone, the HBT model stalls the time step.
xtk vbe vss vdd vdd sg13_hv_pmos w=0.5u l=40u as=0.3p ad=0.3p ps=2.2u pd=2.2u
* PTAT drop on 31 kohm cancels the VBE slope
xr1 vbe sr vss rppd w=0.5u l=60u
* replica at the r0 follower's density, source at the r0 level
* wide and short, so the chain leaves the reference output its headroom at 3.0 V
xrep gr0 gr0 sr vss sg13_hv_nmos w=20u l=1u ng=2 as=5.3p ad=5.3p ps=24u pd=24u
* 40 pF at the replica, about 100 kHz against the chain, filters the chain's noise
xcf gr0 vss cap_cmim w=163u l=163u
* collector shift, 32 kohm, 0.48 V at tt, 27 C
xrsh gr0 ilvl vss rppd w=0.5u l=62u
xclv ilvl vss cap_cmim w=82u l=82u

* r0 follower
* 660 uA from sixteen fixed sinks keeps it at the replica's density at every temperature.
* 42 times xrep, wide and in many fingers for low thermal, flicker and gate-resistance noise
xfol vdd gr0 r0 vss sg13_hv_nmos w=840u l=1u ng=60 as=160p ad=160p ps=900u pd=900u
xs01 r0 vnf vss naglad_nsrc
xs02 r0 vnf vss naglad_nsrc
xs03 r0 vnf vss naglad_nsrc
xs04 r0 vnf vss naglad_nsrc
xs05 r0 vnf vss naglad_nsrc
xs06 r0 vnf vss naglad_nsrc
xs07 r0 vnf vss naglad_nsrc
xs08 r0 vnf vss naglad_nsrc
xs09 r0 vnf vss naglad_nsrc
xs10 r0 vnf vss naglad_nsrc
xs11 r0 vnf vss naglad_nsrc
xs12 r0 vnf vss naglad_nsrc
xs13 r0 vnf vss naglad_nsrc
xs14 r0 vnf vss naglad_nsrc
xs15 r0 vnf vss naglad_nsrc
xs16 r0 vnf vss naglad_nsrc
* 20 pF
xcr0 r0 vss cap_cmim w=115u l=115u
* r0's sink side: a PMOS diode to vss, off at DC
* The follower only sources, so current pushed into r0 beyond its sixteen
* sinks lifts r0 freely. While the bias lines were still coming up in the
* operating-point search, the compressor's shift diodes lifted r0 to 2.1 V
* and the search failed at ss, 3.6 V, -40 C and at several -40 C codes. With
* its body on vdd it moved r0 by under 2 mV at the corners run (ff, 125 C,
* code 15, boost 3: 1.2543 V against 1.2558 V; ss, 125 C: 0.1 mV).
xpr0 r0 vss vss vdd sg13_hv_pmos w=640u l=1u ng=32 as=176p ad=176p ps=720u pd=720u

* clamp level for the output section
xfcr vdd ilvl vcr vss sg13_hv_nmos w=600u l=0.45u ng=30 as=117p ad=117p ps=632u pd=632u
* two units keep the follower biased when the ladder draws nothing
xb1 vcr vnf vss naglad_nsrc
xb2 vcr vnf vss naglad_nsrc
xcvcr vcr vss cap_cmim w=82u l=82u

* input setpoint and the expander's cascode-gate level, each a quiet copy of
* the collector level that no signal current reaches
xset vset r0 vpf vdd vss naglad_bias_level
xcg vcg r0 vpf vdd vss naglad_bias_level

* reference cascode gate line, gr0 through a filter
* vrc = gr0 = r0 + VGS(xfol), so each E-cell and tap reference collector
* sits at r0 + VGS(xfol) - VGS(cascode), near its base level, and every
* reference keeps about one VBE of VCE at each corner. The line follows the
* reference core, so it is dead while the core is: built as a diode stack fed
* from the fixed line and standing on r0, it held the E-cell cascodes on
* while the bias was still off during the operating-point search, and the
* whole filter found no operating point (design notes).
* 32 kohm and 10 pF, 0.5 MHz, keep the cascode gates' kickback off gr0
xrvr gr0 vrc vss rppd w=0.5u l=62u
xcrc vrc vss cap_cmim w=82u l=82u

* E-cell clamp gate line, a copy of r0 from its own follower on gr0
* r0 itself rose to 2.19 V while the bias was still off during the
* operating-point search (ff, -40 C), which turned every clamp hard on and the
* search failed; the copy is dead until gr0 comes up.
* 105u at two units, the r0 follower's density (840u at sixteen)
xfcl vdd gr0 vcl vss sg13_hv_nmos w=105u l=1u ng=8 as=21p ad=21p ps=115u pd=115u
xcl1 vcl vnf vss naglad_nsrc
xcl2 vcl vnf vss naglad_nsrc

* compressor load level, a second copy of r0
* The load replica does not share vcl: there the operating-point search
* failed at slow, code 15, boost code 3 (design notes).
xfcz vdd gr0 vcz vss sg13_hv_nmos w=105u l=1u ng=8 as=21p ad=21p ps=115u pd=115u
xcz1 vcz vnf vss naglad_nsrc
xcz2 vcz vnf vss naglad_nsrc

* follower cascode gate line, r0 + VBE + VGS, the followers' own stack
* Every follower and injection HBT has its base one VBE above its emitter,
* which sits near r0, so its collector must follow r0 + VBE. An npn pair at
* one unit stands for that base level, VT*ln(Io/unit) below it, and a 240u
* diode at I_out0 has the density of the 240u follower cascodes at code 8.
* The diode's current returns through xfr, so only the unit xff crosses the
* npn pair into r0.
xfp1 vfc vpf vdd naglad_psrc
xfp2 vfc vpf vdd naglad_psrc
xfp3 vfc vpf vdd naglad_psrc
xfp4 vfc vpf vdd naglad_psrc
xfp5 vfc vpf vdd naglad_psrc
xfp6 vfc vpf vdd naglad_psrc
xfp7 vfc vpf vdd naglad_psrc
xfp8 vfc vpf vdd naglad_psrc
xfm vfc vfc sf vss sg13_hv_nmos w=240u l=0.45u ng=12 as=66p ad=66p ps=270u pd=270u
xfr1 sf vnf vss naglad_nsrc
xfr2 sf vnf vss naglad_nsrc
xfr3 sf vnf vss naglad_nsrc
xfr4 sf vnf vss naglad_nsrc
xfr5 sf vnf vss naglad_nsrc
xfr6 sf vnf vss naglad_nsrc
xfr7 sf vnf vss naglad_nsrc
xfr8 sf vnf vss naglad_nsrc
xff sf vpf vdd naglad_psrc
* base-level replica, two instances of Nx=8 as in each follower
xfd1 sf sf r0 vss npn13G2 Nx=8
xfd2 sf sf r0 vss npn13G2 Nx=8
xcfc vfc vss cap_cmim w=40u l=40u

* wire load
cw1 vpu vdd 30f
cw2 vnu vss 30f
cw3 vpf vdd 20f
cw4 vnf vss 20f
cw5 vpk vdd 20f
cw6 r0 vss 50f
cw7 vcr vss 50f
cw8 vnr vss 20f
cw9 vcz vss 10f
.ends naglad_bias
