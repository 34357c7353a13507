* Naglad bias lines and rails

* unit sink for the fixed lines, same device as the DAC unit
.subckt naglad_bias_sink d vn vss
xr s vss vss rppd w=0.5u l=20u
xm d vn s vss sg13_hv_nmos w=1u l=2u as=0.55p ad=0.55p ps=3.1u pd=3.1u
.ends naglad_bias_sink

.subckt naglad_bias vdd vss iu ik ifix ilvl vpu vnu vpf vnf vpk r0 vcr

* vpu from the DAC output
xdpu iu iu vdd naglad_psrc
* 100 kohm and 10 pF, 160 kHz
xrpu iu vpu vss rppd w=0.5u l=190u
xcpu vpu vdd cap_cmim w=82u l=82u

* vnu, one more unit turned around
xspu nu vpu vdd naglad_psrc
xdnu nu nu vss naglad_nsrc
xrnu nu vnu vss rppd w=0.5u l=190u
xcnu vnu vss cap_cmim w=82u l=82u

* vpk from the boost output
xdpk ik ik vdd naglad_psrc
xrpk ik vpk vss rppd w=0.5u l=190u
xcpk vpk vdd cap_cmim w=82u l=82u

* fixed current, 21 of 8 units (41.21 uA)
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
* cascode holds the 21 sink drains near the input mirror level
xcgc gpf gr0 gc vss sg13_hv_nmos w=2u l=0.5u as=1.1p ad=1.1p ps=5.1u pd=5.1u

* vpf
xdpf gpf gpf vdd naglad_psrc
xrpf gpf vpf vss rppd w=0.5u l=190u
xcpf vpf vdd cap_cmim w=82u l=82u

* vnf
xspf nf vpf vdd naglad_psrc
xdnf nf nf vss naglad_nsrc
xrnf nf vnf vss rppd w=0.5u l=190u
xcnf vnf vss cap_cmim w=82u l=82u

* r0 level, VBE plus 0.46 V plus the follower VGS
xqa ea ea vss vss npn13G2 Nx=1
xr1 ea sr vss rppd w=0.5u l=56u
* replica at the follower current density, source at r0 level
xrep ilvl ilvl sr vss sg13_hv_nmos w=2u l=0.45u as=1.1p ad=1.1p ps=5.1u pd=5.1u
* 1 Mohm and 20 pF, 8 kHz, keeps the resistor noise at r0 near 1 nV/sqrt(Hz) at 1 MHz
xrf ilvl gr0 vss rppd w=0.5u l=1923u
xcf gr0 vss cap_cmim w=115u l=115u

* r0 follower, 13 times the replica, sunk by five vnf units
xfol vdd gr0 r0 vss sg13_hv_nmos w=26u l=0.45u as=14p ad=14p ps=54u pd=54u
xs1 r0 vnf vss naglad_nsrc
xs2 r0 vnf vss naglad_nsrc
xs3 r0 vnf vss naglad_nsrc
xs4 r0 vnf vss naglad_nsrc
xs5 r0 vnf vss naglad_nsrc
xcr0 r0 vss cap_cmim w=82u l=82u

* vcr level, r0 level plus 0.5 V, from one vpf unit
xscr hc vpf vdd naglad_psrc
xqc ec ec vss vss npn13G2 Nx=3
xr2 ec sc vss rppd w=0.5u l=45u
xrepc hc hc sc vss sg13_hv_nmos w=4u l=0.45u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xrfc hc gcr vss rppd w=0.5u l=190u
xcfc gcr vss cap_cmim w=58u l=58u

* vcr follower, sized for 4 mA, two vnf units keep it biased when unloaded
xfcr vdd gcr vcr vss sg13_hv_nmos w=100u l=0.45u as=50p ad=50p ps=202u pd=202u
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
