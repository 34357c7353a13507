* Naglad bias lines and rails

* unit sink for the fixed lines
.subckt naglad_bias_sink d vn vss
* same sizes as the DAC unit sink, 1.96 uA
xr s vss vss rppd w=0.5u l=20u
xm d vn s vss sg13_hv_nmos w=1u l=2u as=0.55p ad=0.55p ps=3.1u pd=3.1u
.ends naglad_bias_sink

.subckt naglad_bias vdd vss iu ik ifix ilvl vpu vnu vpf vnf vpk r0 vcr

* vpu from the DAC output
xdpu mpu iu vdd naglad_psrc
* Each PMOS replica sits on a cascode from vbe, which holds its drain near 2 V like the loads.
* 20u is wide enough for a 1.27 V gate-source drop at 41 uA.
xkpu iu vbe mpu vdd sg13_hv_pmos w=20u l=0.5u as=11p ad=11p ps=42u pd=42u
* 100 kohm and 10 pF, 160 kHz
xrpu iu vpu vss rppd w=0.5u l=190u
xcpu vpu vdd cap_cmim w=82u l=82u

* vnu
xspu mnu vpu vdd naglad_psrc
xknu nu vbe mnu vdd sg13_hv_pmos w=20u l=0.5u as=11p ad=11p ps=42u pd=42u
* Above code 4 this cascode clips the replica drain near 1.2 V, where the loads sit.
* 12u sets 1.0 V from gr0 at about 50 uA.
xcnu nu gr0 dnu vss sg13_hv_nmos w=12u l=0.5u as=6.6p ad=6.6p ps=25u pd=25u
xdnu dnu nu vss naglad_nsrc
xrnu nu vnu vss rppd w=0.5u l=190u
xcvnu vnu vss cap_cmim w=82u l=82u

* vpk from the boost output
* eight units share twice I_k, so each carries I_k/4
xdpk1 mpk ik vdd naglad_psrc
xdpk2 mpk ik vdd naglad_psrc
xdpk3 mpk ik vdd naglad_psrc
xdpk4 mpk ik vdd naglad_psrc
xdpk5 mpk ik vdd naglad_psrc
xdpk6 mpk ik vdd naglad_psrc
xdpk7 mpk ik vdd naglad_psrc
xdpk8 mpk ik vdd naglad_psrc
* eight times xkpu
xkpk ik vbe mpk vdd sg13_hv_pmos w=160u l=0.5u as=88p ad=88p ps=322u pd=322u
xrpk ik vpk vss rppd w=0.5u l=190u
xcpk vpk vdd cap_cmim w=82u l=82u

* fixed current for vpf, 21 sinks against 8 (41.21 uA)
xf1 ifix ifix vss naglad_bias_sink
xf2 ifix ifix vss naglad_bias_sink
xf3 ifix ifix vss naglad_bias_sink
xf4 ifix ifix vss naglad_bias_sink
xf5 ifix ifix vss naglad_bias_sink
xf6 ifix ifix vss naglad_bias_sink
xf7 ifix ifix vss naglad_bias_sink
xf8 ifix ifix vss naglad_bias_sink
xcfx ifix vss cap_cmim w=40u l=40u
xg1 gc ifix vss naglad_bias_sink
xg2 gc ifix vss naglad_bias_sink
xg3 gc ifix vss naglad_bias_sink
xg4 gc ifix vss naglad_bias_sink
xg5 gc ifix vss naglad_bias_sink
xg6 gc ifix vss naglad_bias_sink
xg7 gc ifix vss naglad_bias_sink
xg8 gc ifix vss naglad_bias_sink
xg9 gc ifix vss naglad_bias_sink
xg10 gc ifix vss naglad_bias_sink
xg11 gc ifix vss naglad_bias_sink
xg12 gc ifix vss naglad_bias_sink
xg13 gc ifix vss naglad_bias_sink
xg14 gc ifix vss naglad_bias_sink
xg15 gc ifix vss naglad_bias_sink
xg16 gc ifix vss naglad_bias_sink
xg17 gc ifix vss naglad_bias_sink
xg18 gc ifix vss naglad_bias_sink
xg19 gc ifix vss naglad_bias_sink
xg20 gc ifix vss naglad_bias_sink
xg21 gc ifix vss naglad_bias_sink
* cascode holds the sink drains near 1 V, close to the 0.9 V input side
xcgc gpf gr0 gc vss sg13_hv_nmos w=2u l=0.5u as=1.1p ad=1.1p ps=5.1u pd=5.1u

* vpf
xdpf mpf gpf vdd naglad_psrc
xkpf gpf vbe mpf vdd sg13_hv_pmos w=20u l=0.5u as=11p ad=11p ps=42u pd=42u
xrpf gpf vpf vss rppd w=0.5u l=190u
xcpf vpf vdd cap_cmim w=82u l=82u

* vnf
* same drain clip as vnu
xspf mnf vpf vdd naglad_psrc
xknf nf vbe mnf vdd sg13_hv_pmos w=20u l=0.5u as=11p ad=11p ps=42u pd=42u
xcnf nf gr0 dnf vss sg13_hv_nmos w=12u l=0.5u as=6.6p ad=6.6p ps=25u pd=25u
xdnf dnf nf vss naglad_nsrc
xrnf nf vnf vss rppd w=0.5u l=190u
xcvnf vnf vss cap_cmim w=82u l=82u

* r0 level
xqa vbe vbe vss vss npn13G2 Nx=1
* 31 kohm, 0.48 V at 15.7 uA puts r0 near 1.2 V
xr1 vbe sr vss rppd w=0.5u l=60u
* replica at the follower current density, source at r0 level
xrep ilvl ilvl sr vss sg13_hv_nmos w=9.7u l=2u as=5.3p ad=5.3p ps=20.4u pd=20.4u
* 1 Mohm and 40 pF (4 kHz) keep the resistor noise at r0 below 0.4 nV/sqrt(Hz) at 1 MHz
xrf ilvl gr0 vss rppd w=0.5u l=1923u
xcf gr0 vss cap_cmim w=163u l=163u

* r0 follower
* 650 uA, 400u/2u and 40 fingers are set by its thermal, flicker and gate-resistance noise.
* W/L is 41 times that of xrep, the current ratio.
xfol vdd gr0 r0 vss sg13_hv_nmos w=400u l=2u ng=40 as=78p ad=78p ps=428u pd=428u
* A resistor sink is used because a gate line would add its own noise to r0.
xsr0 r0 vss vss rppd w=2u l=14.2u
* 20 pF
xcr0 r0 vss cap_cmim w=115u l=115u

* vcr level
xscr hc vpf vdd naglad_psrc
* Nx=3 at 41 uA matches the current density of xqa
xqc ec ec vss vss npn13G2 Nx=3
* 23 kohm, 0.96 V, so vcr sits 0.5 V above r0 at 1.5 mA of load
xr2 ec sc vss rppd w=0.5u l=45u
xrepc hc hc sc vss sg13_hv_nmos w=4u l=0.45u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xrfc hc gcr vss rppd w=0.5u l=190u
xcfc gcr vss cap_cmim w=58u l=58u

* vcr follower
* 600u holds vcr within 0.43 V to 0.64 V above r0 from no load to 4 mA
xfcr vdd gcr vcr vss sg13_hv_nmos w=600u l=0.45u ng=30 as=117p ad=117p ps=632u pd=632u
* two units keep the follower biased when the ladder draws nothing
xb1 vcr vnf vss naglad_nsrc
xb2 vcr vnf vss naglad_nsrc
xcvcr vcr vss cap_cmim w=82u l=82u

* wire load
cw1 vpu vdd 30f
cw2 vnu vss 30f
cw3 vpf vdd 20f
cw4 vnf vss 20f
cw5 vpk vdd 20f
cw6 r0 vss 50f
cw7 vcr vss 50f
.ends naglad_bias
