* Naglad power-on detector

.subckt naglad_por vpf vpu vpk vdd vss

* The operating-point search shunts every node to ground, from 1 mS down, and
* the filter's bias comes up near 10 uS. Every node that can hold the lines
* (hold, hf, hu) is pulled up only weakly and dies under that shunt, and the
* switch gates come from inverters that stay at vdd while their input is dead.
* The detector itself runs near 100 uA, so it has decided to release long
* before the pull-up on hold (a 0.5u by 400u PMOS) comes alive. A first cut at
* a tenth of this current, whose hold driver was a 2u PMOS on out, held every
* line through the search and the whole filter found no operating point.

* supply divider
* About 100 kohm. vb sits at 0.415 vdd while the lines are held and at
* 0.45 vdd once released, so the pair's trip level near 1.08 V releases at
* 2.6 V and holds again at 2.4 V. tapc (0.9 vdd) is the cascode gate line.
xr1a vdd tapc vdd rhigh w=3u l=24.7u
xr1b tapc vb vdd rhigh w=3u l=111.2u
xr2a vb nh vdd rhigh w=3u l=96.4u
xr2h nh vss vdd rhigh w=3u l=14.8u

* hysteresis, from the fixed line's ramp
* Driven from hold directly, the loop regenerated on the re-hold edge fast
* enough to stall the pair's Newton iterations. hf rises at a few volts per
* microsecond through its weak charger.
xhy nh hf vss vss sg13_hv_nmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u

* Brokaw pair, emitter area 1 : 8
* Every unit is its own instance, because the kit draws each instance's
* emitter area with 10 % sigma. Eight units of Nx=2 against sixteen of Nx=8
* spread the ratio by 4.3 % (eight against eight, 5 %).

* unit side
xq1a c1 vb e vss npn13G2 Nx=2
xq1b c1 vb e vss npn13G2 Nx=2
xq1c c1 vb e vss npn13G2 Nx=2
xq1d c1 vb e vss npn13G2 Nx=2
xq1e c1 vb e vss npn13G2 Nx=2
xq1f c1 vb e vss npn13G2 Nx=2
xq1g c1 vb e vss npn13G2 Nx=2
xq1h c1 vb e vss npn13G2 Nx=2

* eight-fold side
xq8a c8 vb e8 vss npn13G2 Nx=8
xq8b c8 vb e8 vss npn13G2 Nx=8
xq8c c8 vb e8 vss npn13G2 Nx=8
xq8d c8 vb e8 vss npn13G2 Nx=8
xq8e c8 vb e8 vss npn13G2 Nx=8
xq8f c8 vb e8 vss npn13G2 Nx=8
xq8g c8 vb e8 vss npn13G2 Nx=8
xq8h c8 vb e8 vss npn13G2 Nx=8
xq8i c8 vb e8 vss npn13G2 Nx=8
xq8j c8 vb e8 vss npn13G2 Nx=8
xq8k c8 vb e8 vss npn13G2 Nx=8
xq8l c8 vb e8 vss npn13G2 Nx=8
xq8m c8 vb e8 vss npn13G2 Nx=8
xq8n c8 vb e8 vss npn13G2 Nx=8
xq8o c8 vb e8 vss npn13G2 Nx=8
xq8p c8 vb e8 vss npn13G2 Nx=8

* emitter resistors
* About 14 uA a side at the trip (VT ln 8 over xre). xrt / xre = 3.8. Wide
* resistors, because at 0.5u their ratio spread 3.3 % and set most of the
* release spread.
xre e8 e vdd rhigh w=6u l=16.5u
xrt e vss vdd rhigh w=6u l=63u

* collector cascodes
xc1 d1 tapc c1 vss sg13_hv_nmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xc8 out tapc c8 vss sg13_hv_nmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u
* Clamps out at the collector level while held, so the eight-fold side is
* never driven into saturation and its base current does not load vb.
xcl vdd tapc out vss sg13_hv_nmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u

* comparing mirror
* 160 um2 each, small mismatch next to the pair's area spread
xm1 d1 d1 vdd vdd sg13_hv_pmos w=40u l=4u as=22p ad=22p ps=81.1u pd=81.1u
xm8 out d1 vdd vdd sg13_hv_pmos w=40u l=4u as=22p ad=22p ps=81.1u pd=81.1u

* hold decision
* out sits at the clamp level while held and near vdd once released, so
* hold and holdb switch against cref, which keeps the decision's current out
* of the pair's collectors. xcr is five times the clamp's width, so cref sits
* above the clamped out and xnr is firmly off while the lines are held.
xph hold vss vdd vdd sg13_hv_pmos w=0.5u l=400u as=0.3p ad=0.3p ps=2.2u pd=2.2u
* lifts hold with a fast supply ramp, which the weak pull-up cannot follow
xch vdd hold cap_cmim w=20u l=20u
xcr vdd tapc cref vss sg13_hv_nmos w=20u l=1u as=11p ad=11p ps=41.1u pd=41.1u
xrcr cref vss vdd rhigh w=1u l=90u
xnr hold out cref vss sg13_hv_nmos w=2u l=1u as=1.1p ad=1.1p ps=5.1u pd=5.1u
xih holdb hold cref vss sg13_hv_nmos w=2u l=1u as=1.1p ad=1.1p ps=5.1u pd=5.1u
xqh holdb hold vdd vdd sg13_hv_pmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u

* release ramps
* 3 Mohm with 3.3 pF for the fixed line; 5.4 pF for the code and boost lines,
* which come free later
xdf hf holdb vdd vdd sg13_hv_pmos w=1u l=2u as=0.55p ad=0.55p ps=3.1u pd=3.1u
xrf hf vss vdd rhigh w=0.5u l=1250u
xcf hf vss cap_cmim w=47u l=47u
xdu hu holdb vdd vdd sg13_hv_pmos w=1u l=2u as=0.55p ad=0.55p ps=3.1u pd=3.1u
xru hu vss vdd rhigh w=0.5u l=1250u
xcu hu vss cap_cmim w=60u l=60u
* Miller capacitor, 2.8 pF across the code lines' inverter: once hu reaches
* the inverter's threshold, gu rises at xru's 0.5 uA over this capacitor,
* about 0.16 V/us, so the code-line switches let go over a few microseconds.
* Released at once by the inverter, the whole filter's transient stopped
* 0.4 us into the code lines' rise; with this ramp and xcu it passes at tt,
* without xcu it stopped (design notes). Open at DC.
xmu gu hu cap_cmim w=43u l=43u

* switch drivers
xif gf hf vss vss sg13_hv_nmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xpf gf hf vdd vdd sg13_hv_pmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xiu gu hu vss vss sg13_hv_nmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xpu gu hu vdd vdd sg13_hv_pmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u

* line switches
* 140u holds a line near vdd against its diode's load; vpu's is the DAC's Io
xsf vpf gf vdd vdd sg13_hv_pmos w=140u l=0.5u as=77p ad=77p ps=281.1u pd=281.1u
xsu vpu gu vdd vdd sg13_hv_pmos w=140u l=0.5u as=77p ad=77p ps=281.1u pd=281.1u
xsk vpk gu vdd vdd sg13_hv_pmos w=140u l=0.5u as=77p ad=77p ps=281.1u pd=281.1u
.ends naglad_por
