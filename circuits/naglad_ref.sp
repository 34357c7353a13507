* Naglad PTAT reference

* cascoded hv PMOS source, one core current
.subckt naglad_ref_pcell out vp vc vdd
* 10 kohm degeneration, about 0.16 V at 15.7 uA
xr vdd s vdd rppd w=0.5u l=19u
* same W/L as the shared psrc unit
xm m vp s vdd sg13_hv_pmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u
* short cascode, only has to hold the drain of xm
xc out vc m vdd sg13_hv_pmos w=4u l=0.5u as=2.2p ad=2.2p ps=9.1u pd=9.1u
.ends naglad_ref_pcell

.subckt naglad_ref vdd vss idac ifix ilvl

* bias generator, its current set by the amplifier output
xpd vp vp vc vdd naglad_ref_pcell
* 0.3 V between the two gate lines keeps the main device saturated
xrb vp vc vss rppd w=0.5u l=37u
xm5a vc amp vss vss sg13_hv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u
xm5b vc amp vss vss sg13_hv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u
xcvp vp vdd cap_cmim w=20u l=20u
xcvc vc vdd cap_cmim w=20u l=20u

* PTAT core, emitter ratio 8
xpa a vp vc vdd naglad_ref_pcell
xpb b vp vc vdd naglad_ref_pcell
xq1 a a vss vss npn13G2 Nx=1
* delta VBE across rptat sets 15.7 uA, length trimmed in simulation
xrptat b e8 vss rppd w=1u l=13.4u
xq8 e8 e8 vss vss npn13G2 Nx=8

* error amplifier, tail from the core
xpt tail vp vc vdd naglad_ref_pcell
xma la a tail tail sg13_hv_pmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xmb amp b tail tail sg13_hv_pmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xla la la vss vss sg13_hv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u
xlb amp la vss vss sg13_hv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u
* dominant pole on the amplifier output
xcc amp vss cap_cmim w=58u l=58u

* start-up
* about 1 uA from vdd holds xst on while the core is off
xsu su vss vdd vdd sg13_hv_pmos w=0.5u l=40u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xst vc su vss vss sg13_hv_nmos w=1u l=1u as=0.55p ad=0.55p ps=3.1u pd=3.1u
* once the amplifier carries current this pulls su to vss
xsk su la vss vss sg13_hv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u

* cascoded outputs
xo1 idac vp vc vdd naglad_ref_pcell
xo2 ifix vp vc vdd naglad_ref_pcell
xo3 ilvl vp vc vdd naglad_ref_pcell

* wire load
cw1 vp vdd 5f
cw2 vc vdd 5f
cw3 amp vss 3f
cw4 tail vss 3f
.ends naglad_ref
