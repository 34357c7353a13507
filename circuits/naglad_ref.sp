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

* cascoded hv PMOS source, a quarter of the core current
.subckt naglad_ref_qcell out vp vc vdd
* four times the pcell degeneration at a quarter of its width
xr vdd s vdd rppd w=0.5u l=76u
xm m vp s vdd sg13_hv_pmos w=1u l=1u as=0.55p ad=0.55p ps=3.1u pd=3.1u
xc out vc m vdd sg13_hv_pmos w=1u l=0.5u as=0.55p ad=0.55p ps=3.1u pd=3.1u
.ends naglad_ref_qcell

* PTAT resistor unit
.subckt naglad_ref_rptat p n vss
* About 55 mV of delta VBE across 3.5 kohm sets the core current.
* The length is trimmed in simulation to centre the DAC law, which leaves 15.64 uA.
xr p n vss rppd w=1u l=13.53u
.ends naglad_ref_rptat

.subckt naglad_ref vdd vss idac ifix ilvl ref_sense ref_drive

* gate lines, current set by the amplifier output
xpd vp vp vc vdd naglad_ref_pcell
* 19 kohm puts 0.3 V between the gate lines and keeps the main device saturated
xrb vp vc vss rppd w=0.5u l=37u
* two load devices carry the core current at the load gate voltage, so the amplifier has no systematic offset
xm5a vc ref_sense vss vss sg13_hv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u
xm5b vc ref_sense vss vss sg13_hv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u
* 0.6 pF each
xcvp vp vdd cap_cmim w=20u l=20u
xcvc vc vdd cap_cmim w=20u l=20u

* PTAT core, emitter ratio 8
* Two emitters on the unit side, because a single-emitter npn13G2 stalls the
* simulator's time step at low current during a supply ramp.
xpa a vp vc vdd naglad_ref_pcell
xpb b vp vc vdd naglad_ref_pcell
xq1 a a vss vss npn13G2 Nx=2
* Both HBTs are diode-connected, so VCE equals VBE.
xrptat b e8 vss naglad_ref_rptat
xq8a e8 e8 vss vss npn13G2 Nx=8
xq8b e8 e8 vss vss npn13G2 Nx=8

* error amplifier, tail from the core
xpt tail vp vc vdd naglad_ref_pcell
* pmos pair takes the 0.74 V inputs, bulk on the tail node
xma la a tail tail sg13_hv_pmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xmb ref_drive b tail tail sg13_hv_pmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u
* same device as xm5a
xla la la vss vss sg13_hv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u
xlb ref_drive la vss vss sg13_hv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u
* 5 pF dominant pole gives 330 kHz crossover and 85 degrees of margin
xcc ref_drive vss cap_cmim w=58u l=58u

* start-up
* a 40u long device sources below 1 uA and holds xst on while the core is off
xsu su vss vdd vdd sg13_hv_pmos w=0.5u l=40u as=0.3p ad=0.3p ps=2.2u pd=2.2u
* pulls the cascode line down, which turns every core source on
xst vc su vss vss sg13_hv_nmos w=1u l=1u as=0.55p ad=0.55p ps=3.1u pd=3.1u
* mirrors the amplifier load current (7.8 uA), so su falls to vss once the core runs
xsk su la vss vss sg13_hv_nmos w=2u l=2u as=1.1p ad=1.1p ps=5.1u pd=5.1u

* settling detector
* A quarter-current replica of the core current sets ra. An HBT copy of it is compared at det with the
* current of an emitter ratio of 7.5 over four core resistors, which balance at 97% of the final current.
* At the final current det takes 2% more than it gives up, so it rises slowly to vdd.
* Every path that lacks headroom lowers the copy, so a low supply reads as unsettled.
xqra rtop vp vc vdd naglad_ref_qcell
* diode one VGS above ra, the gate of both cascodes
xdra rtop rtop ra vss sg13_hv_nmos w=1u l=1u as=0.55p ad=0.55p ps=3.1u pd=3.1u
xqra1 ra ra vss vss npn13G2 Nx=2
xqc cc ra vss vss npn13G2 Nx=2
* The cascodes hold both collectors near one VBE at 3.6 V.
xcdc pm rtop cc vss sg13_hv_nmos w=1u l=1u as=0.55p ad=0.55p ps=3.1u pd=3.1u
* degenerated 2u long mirror, matched to well under the 2% margin
xrm1 vdd sm1 vdd rppd w=0.5u l=76u
xpm1 pm pm sm1 vdd sg13_hv_pmos w=1u l=2u as=0.55p ad=0.55p ps=3.1u pd=3.1u
xrm2 vdd sm2 vdd rppd w=0.5u l=76u
xpm2 det pm sm2 vdd sg13_hv_pmos w=1u l=2u as=0.55p ad=0.55p ps=3.1u pd=3.1u
xcdb det rtop cb vss sg13_hv_nmos w=1u l=1u as=0.55p ad=0.55p ps=3.1u pd=3.1u
xqb1 cb ra eb vss npn13G2 Nx=8
xqb2 cb ra eb vss npn13G2 Nx=7
xrd1 eb r1 vss naglad_ref_rptat
xrd2 r1 r2 vss naglad_ref_rptat
xrd3 r2 r3 vss naglad_ref_rptat
xrd4 r3 vss vss naglad_ref_rptat
* Hold det low while the start-up is active, since both sides of the detector are off at zero current.
xdpd det su vss vss sg13_hv_nmos w=1u l=1u as=0.55p ad=0.55p ps=3.1u pd=3.1u
* 5 pF holds the release 20 us past the trip while the core still overshoots, and 90 us when it has settled.
xcdet det vss cap_cmim w=58u l=58u
* long inverter, little crowbar current while det rises slowly
xbn byp det vss vss sg13_hv_nmos w=1u l=10u as=0.55p ad=0.55p ps=3.1u pd=3.1u
xbp byp det vdd vdd sg13_hv_pmos w=1u l=10u as=0.55p ad=0.55p ps=3.1u pd=3.1u

* output line filter
* rhigh and 40 pF set the corner near 400 Hz (760 Hz at fast), outside the reference loop.
* The resistor sits in an n-well on vdd, so a supply ramp moves its body with both ends.
xrf vp vpo vdd rhigh w=0.5u l=3000u
xcf vpo vdd cap_cmim w=163u l=163u
* The bypass shorts the filter until det releases it, and is off in normal operation.
* An NMOS switch alone: its gate drive is the core's own source-gate voltage. A PMOS
* switch beside it, gated by det, stopped the whole filter's operating point (design notes).
* 2u wide charges the 40 pF within about 1 us during start-up.
xsn vpo byp vp vss sg13_hv_nmos w=2u l=1u as=1.1p ad=1.1p ps=5.1u pd=5.1u

* cascoded outputs
xo1 idac vpo vc vdd naglad_ref_pcell
xo2 ifix vpo vc vdd naglad_ref_pcell
xo3 ilvl vpo vc vdd naglad_ref_pcell

* wire load
cw1 vp vdd 5f
cw2 vc vdd 5f
cw3 ref_drive vss 3f
cw4 tail vss 3f
cw5 vpo vdd 5f
.ends naglad_ref
