* Naglad input log compressor

.subckt naglad_logcomp iin isense x1 r0 vcr vpu vnu vpf vnf vdd vss

* input bias I_in0
xbias1 iin vpf vdd naglad_psrc
xbias2 iin vpf vdd naglad_psrc
xbias3 iin vpf vdd naglad_psrc
xbias4 iin vpf vdd naglad_psrc

* input and injection pair
* half the emitters of the injection device, so both run at the same density at code 8
xqin iin b ve vss npn13G2 Nx=5
* Nx=10 keeps re*I near 0.06 VT at code 15 (550 uA)
xqj vcr b x1 vss npn13G2 Nx=10

* shift r0 up by VBE(2*Io)
xqd u u r0 vss npn13G2 Nx=10
xshift1 u vpu vdd naglad_psrc
xshift2 u vpu vdd naglad_psrc
xshift3 u vpu vdd naglad_psrc
xshift4 u vpu vdd naglad_psrc
xshift5 u vpu vdd naglad_psrc
xshift6 u vpu vdd naglad_psrc
xshift7 u vpu vdd naglad_psrc
xshift8 u vpu vdd naglad_psrc

* return the shift current from r0
* r0 carries base currents only, so the eight vnu units take back what xqd puts in
xreturn1 r0 vnu vss naglad_nsrc
xreturn2 r0 vnu vss naglad_nsrc
xreturn3 r0 vnu vss naglad_nsrc
xreturn4 r0 vnu vss naglad_nsrc
xreturn5 r0 vnu vss naglad_nsrc
xreturn6 r0 vnu vss naglad_nsrc
xreturn7 r0 vnu vss naglad_nsrc
xreturn8 r0 vnu vss naglad_nsrc

* hold the reference device at I_in0
xqr k u ve vss npn13G2 Nx=5
xref1 k vpf vdd naglad_psrc
xref2 k vpf vdd naglad_psrc
xref3 k vpf vdd naglad_psrc
xref4 k vpf vdd naglad_psrc
* degeneration lifts k so that xqr keeps about 0.5 V across it
xmsink ve k sink vss sg13_hv_nmos w=10u l=1u as=5.5p ad=5.5p ps=21.1u pd=21.1u
xrsink sink vss vss rppd w=2u l=7.7u
xck k vss cap_cmim w=18u l=18u

* input loop amplifier
* vcr is the reference, so iin sits one vcr level above ground
xqa1 vcr isense tail vss npn13G2 Nx=1
xqa2 b vcr tail vss npn13G2 Nx=1
xtail1 tail vnf vss naglad_nsrc
xtail2 tail vnf vss naglad_nsrc
xload b vpf vdd naglad_psrc

* loop compensation
xcin iin vss cap_cmim w=48u l=48u
xrz b z vss rppd w=1u l=2.3u
xcz z vss cap_cmim w=45u l=45u

* wire load
cwire_b b vss 5f
cwire_ve ve vss 5f
cwire_u u vss 5f

.ends naglad_logcomp
