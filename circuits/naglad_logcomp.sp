* Naglad input log compressor

.subckt naglad_logcomp iin in_sense in_drive ve_sense ve_drive x1 r0 vcz vfc vset vpu vnu vnr vpf vnf vdd vss

* input bias I_in0
xbias1 iin vpf vdd naglad_psrc
xbias2 iin vpf vdd naglad_psrc
xbias3 iin vpf vdd naglad_psrc
xbias4 iin vpf vdd naglad_psrc
xbias5 iin vpf vdd naglad_psrc
xbias6 iin vpf vdd naglad_psrc
xbias7 iin vpf vdd naglad_psrc
xbias8 iin vpf vdd naglad_psrc

* input device
* Nx=24 at I_in0, the expander pair's density, so its re*I distortion cancels at the
* output and its base-resistance noise stays near 0.14 of its shot noise
xqin1 iin b ve vss npn13G2 Nx=8
xqin2 iin b ve vss npn13G2 Nx=8
xqin3 iin b ve vss npn13G2 Nx=8

* injection into x1
* Nx=40 keeps re*I below 0.05 VT at code 15 and -40 C
xqj1 cj b x1 vss npn13G2 Nx=8
xqj2 cj b x1 vss npn13G2 Nx=8
xqj3 cj b x1 vss npn13G2 Nx=8
xqj4 cj b x1 vss npn13G2 Nx=8
xqj5 cj b x1 vss npn13G2 Nx=8
* cascode on vfc at the ladder followers' density
xmj vdd vfc cj vss sg13_hv_nmos w=480u l=0.45u ng=24 as=132p ad=132p ps=540u pd=540u

* shift r0 up by VBE(2 Io)
* same count and current as the injection, so the two track at every code
xqd1 u u r0 vss npn13G2 Nx=8
xqd2 u u r0 vss npn13G2 Nx=8
xqd3 u u r0 vss npn13G2 Nx=8
xqd4 u u r0 vss npn13G2 Nx=8
xqd5 u u r0 vss npn13G2 Nx=8
xshift1 u vpu vdd naglad_psrc
xshift2 u vpu vdd naglad_psrc
xshift3 u vpu vdd naglad_psrc
xshift4 u vpu vdd naglad_psrc
xshift5 u vpu vdd naglad_psrc
xshift6 u vpu vdd naglad_psrc
xshift7 u vpu vdd naglad_psrc
xshift8 u vpu vdd naglad_psrc
xshift9 u vpu vdd naglad_psrc
xshift10 u vpu vdd naglad_psrc
xshift11 u vpu vdd naglad_psrc
xshift12 u vpu vdd naglad_psrc
xshift13 u vpu vdd naglad_psrc
xshift14 u vpu vdd naglad_psrc
xshift15 u vpu vdd naglad_psrc
xshift16 u vpu vdd naglad_psrc

* return the shift current from r0
xreturn1 r0 vnr vss naglad_nsrc
xreturn2 r0 vnr vss naglad_nsrc
xreturn3 r0 vnr vss naglad_nsrc
xreturn4 r0 vnr vss naglad_nsrc
xreturn5 r0 vnr vss naglad_nsrc
xreturn6 r0 vnr vss naglad_nsrc
xreturn7 r0 vnr vss naglad_nsrc
xreturn8 r0 vnr vss naglad_nsrc
xreturn9 r0 vnr vss naglad_nsrc
xreturn10 r0 vnr vss naglad_nsrc
xreturn11 r0 vnr vss naglad_nsrc
xreturn12 r0 vnr vss naglad_nsrc
xreturn13 r0 vnr vss naglad_nsrc
xreturn14 r0 vnr vss naglad_nsrc
xreturn15 r0 vnr vss naglad_nsrc
xreturn16 r0 vnr vss naglad_nsrc

* reference device at I_in0
xqr1 k u ve vss npn13G2 Nx=8
xqr2 k u ve vss npn13G2 Nx=8
xqr3 k u ve vss npn13G2 Nx=8
xref1 k vpf vdd naglad_psrc
xref2 k vpf vdd naglad_psrc
xref3 k vpf vdd naglad_psrc
xref4 k vpf vdd naglad_psrc
xref5 k vpf vdd naglad_psrc
xref6 k vpf vdd naglad_psrc
xref7 k vpf vdd naglad_psrc
xref8 k vpf vdd naglad_psrc

* hold ve through a follower and an npn sink
* The rppd shift (0.3 V at 27 C, PTAT) keeps the reference 0.4 V or more out of saturation
* at 125 C, where two VBE alone would leave it near zero. The npn sink is five times
* faster than an hv NMOS, and this loop must hold ve well past 440 MHz because any
* signal current that reaches xqr shows up as gain error in the injection.
xqf cf k g1 vss npn13G2 Nx=4
xmf vdd vfc cf vss sg13_hv_nmos w=40u l=0.45u ng=2 as=11p ad=11p ps=42u pd=42u
xrshift g1 ve_drive vss rppd w=1u l=7u
xcshift g1 ve_drive cap_cmim w=20u l=20u
xfollow1 ve_drive vnf vss naglad_nsrc
xfollow2 ve_drive vnf vss naglad_nsrc
xfollow3 ve_drive vnf vss naglad_nsrc
xfollow4 ve_drive vnf vss naglad_nsrc
* The parent joins ve_drive and ve_sense. A testbench breaks the emitter loop there.
xqs ve ve_sense vss vss npn13G2 Nx=8
* sets the ve loop crossover near 3.6 GHz
xck k vss cap_cmim w=14u l=14u

* sense tap
* The parent joins in_sense and in_drive. A testbench breaks the input loop there.
xrsense iin in_drive vss rppd w=2u l=0.5u

* input loop amplifier
xqa1 ca in_sense tail vss npn13G2 Nx=4
xma vdd vfc ca vss sg13_hv_nmos w=40u l=0.45u ng=2 as=11p ad=11p ps=42u pd=42u
xqa2 a vset tail vss npn13G2 Nx=4
xtail1 tail vnf vss naglad_nsrc
xtail2 tail vnf vss naglad_nsrc
xtail3 tail vnf vss naglad_nsrc
xtail4 tail vnf vss naglad_nsrc
xtail5 tail vnf vss naglad_nsrc
xtail6 tail vnf vss naglad_nsrc
xtail7 tail vnf vss naglad_nsrc
xtail8 tail vnf vss naglad_nsrc
xtail9 tail vnf vss naglad_nsrc
xtail10 tail vnf vss naglad_nsrc
xload1 b vpf vdd naglad_psrc
xload2 b vpf vdd naglad_psrc
xload3 b vpf vdd naglad_psrc
xload4 b vpf vdd naglad_psrc
xload5 b vpf vdd naglad_psrc
* drops about 0.1 V to keep xqa2 below 1.3 V at -40 C
xrc b a vss rppd w=1u l=2u

* resistive load of b
* xrz sets the loop's high-frequency gain, so the input transfer has no zero of its own.
* It returns to a private replica of u at the same density, so almost no DC flows in
* it at any code. Below a few MHz xry, the replica and its level's follower add a few
* kilohms, which raises the loop gain for the input resistance. xcz holds z above that.
* The replica stands on vcz, a copy of r0, because the loop's signal current through
* it moved r0, the level of every log node.
xrz b z vss rppd w=2u l=1u
xry z y vss rppd w=0.5u l=4u
xqz y y vcz vss npn13G2 Nx=2
xzbias y vpu vdd naglad_psrc
xzreturn vcz vnr vss naglad_nsrc
xcz z vss cap_cmim w=100u l=100u

* damp the input node near crossover
* Above the corner (near 1.4 GHz) the input node looks into xrd, about 300 ohm, which
* sets the loop gain at crossover. At code 15 the injection array, an emitter follower
* into the ladder's node 1, loads b with a negative conductance near 1.5 GHz (-1.3 mS
* at tt against +0.4 mS at code 0) and lowers the loop's second pole; 2 um width puts
* the crossover under it at every code (590 ohm left 44 deg). Below 200 MHz the pair
* is nearly all xcd, so the passband loop gain and noise stay as they were.
xrd iin d vss rppd w=2u l=2u
xcd d vss cap_cmim w=16u l=16u

* wire load
cwire_b b vss 10f
cwire_ve ve vss 10f
cwire_u u vss 10f
cwire_k k vss 3f
cwire_iin iin vss 10f

.ends naglad_logcomp
