* Naglad input log compressor

.subckt naglad_logcomp iin isense x1 r0 vcr vpu vnu vpf vnf vdd vss

* input bias I_in0
xbias1 iin vpf vdd naglad_psrc
xbias2 iin vpf vdd naglad_psrc
xbias3 iin vpf vdd naglad_psrc
xbias4 iin vpf vdd naglad_psrc

* input and injection pair
* equal density with xqj at code 8 (165 uA against 330 uA)
xqin iin b ve vss npn13G2 Nx=5
* Nx=10 keeps re*I near 0.06 VT at code 15 (550 uA)
xqj vcr b x1 vss npn13G2 Nx=10

* shift r0 up by VBE(2*Io)
* same size and current as xqj, so the two track at every code
xqd u u r0 vss npn13G2 Nx=10
xshift1 u vpu vdd naglad_psrc
xshift2 u vpu vdd naglad_psrc
xshift3 u vpu vdd naglad_psrc
xshift4 u vpu vdd naglad_psrc
xshift5 u vpu vdd naglad_psrc
xshift6 u vpu vdd naglad_psrc
xshift7 u vpu vdd naglad_psrc
xshift8 u vpu vdd naglad_psrc

* take the shift current back out of r0
* r0 must carry base currents only, so eight vnu units return what xqd puts in
xreturn1 r0 vnu vss naglad_nsrc
xreturn2 r0 vnu vss naglad_nsrc
xreturn3 r0 vnu vss naglad_nsrc
xreturn4 r0 vnu vss naglad_nsrc
xreturn5 r0 vnu vss naglad_nsrc
xreturn6 r0 vnu vss naglad_nsrc
xreturn7 r0 vnu vss naglad_nsrc
xreturn8 r0 vnu vss naglad_nsrc

* hold the reference device at I_in0
* same size and current as xqin
xqr k u ve vss npn13G2 Nx=5
xref1 k vpf vdd naglad_psrc
xref2 k vpf vdd naglad_psrc
xref3 k vpf vdd naglad_psrc
xref4 k vpf vdd naglad_psrc

* drive the ve sink through a follower
* k must stay nearly still because the VBE of xqr moves with its VCE (Early effect). A degenerated
* sink swung k by 0.4 V and cost 1.4% of gain, so a wide NMOS sits behind an npn follower instead.
* two vnf units keep the follower pole well above this loop's 1.7 GHz crossover
xqf vcr k gate vss npn13G2 Nx=1
xfollow1 gate vnf vss naglad_nsrc
xfollow2 gate vnf vss naglad_nsrc
* wide for gm, short for a small gate load on the follower
xmsink ve gate vss vss sg13_hv_nmos w=20u l=0.5u as=11p ad=11p ps=41.1u pd=41.1u
* small on purpose, a larger k cap slows this loop into the input loop and costs it phase margin
xck k vss cap_cmim w=6u l=6u

* input loop amplifier
* vcr is the reference, so iin settles at the vcr level (xqin then has 0.5 V across it)
* 124 uA per side for gm, which sets the input resistance at 20 MHz
xqa1 vcr isense tail vss npn13G2 Nx=3
xqa2 b vcr tail vss npn13G2 Nx=3
xtail1 tail vnf vss naglad_nsrc
xtail2 tail vnf vss naglad_nsrc
xtail3 tail vnf vss naglad_nsrc
xtail4 tail vnf vss naglad_nsrc
xtail5 tail vnf vss naglad_nsrc
xtail6 tail vnf vss naglad_nsrc
xload1 b vpf vdd naglad_psrc
xload2 b vpf vdd naglad_psrc
xload3 b vpf vdd naglad_psrc

* input loop compensation
* The zero sits near 21 MHz, well below fc, so the closed-loop input transfer
* stays flat to 0.3 dB. A zero near fc peaked it by 1.6 dB and gave the whole
* filter 7 % step overshoot.
xcin iin vss cap_cmim w=40u l=40u
xrz b z vss rppd w=1u l=3u
xcz z vss cap_cmim w=80u l=80u

* wire load
cwire_b b vss 5f
cwire_ve ve vss 5f
cwire_u u vss 5f
cwire_k k vss 3f

.ends naglad_logcomp
