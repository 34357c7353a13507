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

* gate lines, current set by the amplifier output
xpd vp vp vc vdd naglad_ref_pcell
* 19 kohm puts 0.3 V between the gate lines and keeps the main device saturated
xrb vp vc vss rppd w=0.5u l=37u
* two load devices carry the core current at the load gate voltage, so the amplifier has no systematic offset
xm5a vc amp vss vss sg13_hv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u
xm5b vc amp vss vss sg13_hv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u
* 0.6 pF each
xcvp vp vdd cap_cmim w=20u l=20u
xcvc vc vdd cap_cmim w=20u l=20u

* PTAT core, emitter ratio 8
xpa a vp vc vdd naglad_ref_pcell
xpb b vp vc vdd naglad_ref_pcell
xq1 a a vss vss npn13G2 Nx=1
* About 55 mV of delta VBE across 3.5 kohm sets the core current.
* The length is trimmed in simulation to centre the DAC law, which leaves 15.64 uA.
* Both HBTs are diode-connected, so VCE equals VBE.
xrptat b e8 vss rppd w=1u l=13.53u
xq8 e8 e8 vss vss npn13G2 Nx=8

* error amplifier, tail from the core
xpt tail vp vc vdd naglad_ref_pcell
* pmos pair takes the 0.74 V inputs, bulk on the tail node
xma la a tail tail sg13_hv_pmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xmb amp b tail tail sg13_hv_pmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u
* same device as xm5a
xla la la vss vss sg13_hv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u
xlb amp la vss vss sg13_hv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u
* 5 pF dominant pole gives 330 kHz crossover and 85 degrees of margin
xcc amp vss cap_cmim w=58u l=58u

* start-up
* a 40u long device sources below 1 uA and holds xst on while the core is off
xsu su vss vdd vdd sg13_hv_pmos w=0.5u l=40u as=0.3p ad=0.3p ps=2.2u pd=2.2u
* pulls the cascode line down, which turns every core source on
xst vc su vss vss sg13_hv_nmos w=1u l=1u as=0.55p ad=0.55p ps=3.1u pd=3.1u
* mirrors the amplifier load current (7.8 uA), so su falls to vss once the core runs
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
