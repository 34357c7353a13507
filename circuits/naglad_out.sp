* Naglad output section

.subckt naglad_out x7 u6 isum iout r0 vcr vfc vcg vpu vnu vpf vnf vdd vss ep_sense ep_drive

* C7 unit array
* 16 units give 52.13 pF. The devices on x7 add 0.36 to 0.42 pF at fc, which
* brings the node to the 52.5 pF of g7*C_u.
xc7a x7 vss cap_cmim w=46.55u l=46.55u
xc7b x7 vss cap_cmim w=46.55u l=46.55u
xc7c x7 vss cap_cmim w=46.55u l=46.55u
xc7d x7 vss cap_cmim w=46.55u l=46.55u
xc7e x7 vss cap_cmim w=46.55u l=46.55u
xc7f x7 vss cap_cmim w=46.55u l=46.55u
xc7g x7 vss cap_cmim w=46.55u l=46.55u
xc7h x7 vss cap_cmim w=46.55u l=46.55u
xc7i x7 vss cap_cmim w=46.55u l=46.55u
xc7j x7 vss cap_cmim w=46.55u l=46.55u
xc7k x7 vss cap_cmim w=46.55u l=46.55u
xc7l x7 vss cap_cmim w=46.55u l=46.55u
xc7m x7 vss cap_cmim w=46.55u l=46.55u
xc7n x7 vss cap_cmim w=46.55u l=46.55u
xc7o x7 vss cap_cmim w=46.55u l=46.55u
xc7p x7 vss cap_cmim w=46.55u l=46.55u

* L6 source into x7
* Nx=16 at Io, the size and current of the up-shift diode on u6
xqs1 cs u6 x7 vss npn13G2 Nx=8
xqs2 cs u6 x7 vss npn13G2 Nx=8
xms vdd vfc cs vss sg13_hv_nmos w=240u l=0.45u ng=12 as=66p ad=66p ps=270u pd=270u

* RL sink of Io
xrl1 x7 vnu vss naglad_nsrc
xrl2 x7 vnu vss naglad_nsrc
xrl3 x7 vnu vss naglad_nsrc
xrl4 x7 vnu vss naglad_nsrc
xrl5 x7 vnu vss naglad_nsrc
xrl6 x7 vnu vss naglad_nsrc
xrl7 x7 vnu vss naglad_nsrc
xrl8 x7 vnu vss naglad_nsrc

* expander pair on eo
* Nx=24 each at I_out0, the density of the compressor's input HBT, so the
* input's re*I term cancels here. Base-resistance noise is 0.13 x 2qI each.
xqr1 ref r0 eo vss npn13G2 Nx=8
xqr2 ref r0 eo vss npn13G2 Nx=8
xqr3 ref r0 eo vss npn13G2 Nx=8
xqx1 isum x7 eo vss npn13G2 Nx=8
xqx2 isum x7 eo vss npn13G2 Nx=8
xqx3 isum x7 eo vss npn13G2 Nx=8

* reference collector cascode
* Same size, current and gate as the output cascode, so ref sits at the isum level.
xmcr k cascode_gate ref vss sg13_hv_nmos w=40u l=0.45u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* reference current I_out0
xep1 k vpf vdd naglad_psrc
xep2 k vpf vdd naglad_psrc
xep3 k vpf vdd naglad_psrc
xep4 k vpf vdd naglad_psrc
xep5 k vpf vdd naglad_psrc
xep6 k vpf vdd naglad_psrc
xep7 k vpf vdd naglad_psrc
xep8 k vpf vdd naglad_psrc

* loop compensation
* 0.49 pF puts the crossover near 650 MHz with 67 to 70 degrees of margin.
* The pole at ep_drive (the sink's gate) and the cascode's pole at ref set the
* excess phase.
xck k vss cap_cmim w=18u l=18u

* loop follower
* Four units keep the follower's pole at ep_sense well above the crossover.
xqf cf k ep_sense vss npn13G2 Nx=2
xmf vdd vfc cf vss sg13_hv_nmos w=40u l=0.45u ng=2 as=11p ad=11p ps=42u pd=42u
xfb1 ep_sense vnf vss naglad_nsrc
xfb2 ep_sense vnf vss naglad_nsrc
xfb3 ep_sense vnf vss naglad_nsrc
xfb4 ep_sense vnf vss naglad_nsrc

* eo sink
* 60u keeps the sink saturated at eo = 0.39 V (slow, -40 C). A wider gate
* loads ep_drive and costs phase margin.
xmep eo ep_drive vss vss sg13_hv_nmos w=60u l=0.45u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u

* output cascode
xmc iout cascode_gate isum vss sg13_hv_nmos w=40u l=0.45u ng=2 as=13.6p ad=7.6p ps=81.36u pd=40.76u

* cascode gate replica
* The follower at the pair's density puts replica at vcg - VBE, and the
* one-eighth NMOS diode adds the cascodes' gate-source voltage, so isum and ref
* sit at vcg - VBE and both HBTs hold vcg - r0 at every corner.
xrq1 cr vcg replica vss npn13G2 Nx=2
xrq2 cr vcg replica vss npn13G2 Nx=2
xrq3 cr vcg replica vss npn13G2 Nx=2
xmrq vdd vfc cr vss sg13_hv_nmos w=20u l=0.45u as=11p ad=11p ps=42u pd=42u
xrs1 replica vnf vss naglad_nsrc
xrs2 replica vnf vss naglad_nsrc
xrp cascode_gate vpf vdd naglad_psrc
xmr cascode_gate cascode_gate replica vss sg13_hv_nmos w=5u l=0.45u as=2.75p ad=2.75p ps=11.1u pd=11.1u
xcg cascode_gate vss cap_cmim w=30u l=30u

* isum clamp
* The main device is 12 replicas wide, so it sinks about 500 uA at isum = vcr
* and a 300 uA tap reversal below that. Both bodies sit on vcr: at isum = vcr
* the two devices match, and at the normal isum level the main device's body
* is 0.8 V above its source, which shuts it off. With the body on its source
* it leaked 3 to 15 uA into iout at 125 C. With both bodies on vdd, the
* replica needed more than vcr of gate drive at 3.6 V and -40 C, so
* clamp_gate sat at 0.05 V with its sink in triode, and the whole filter
* reached no operating point at slow, 3.6 V, code 0, boost code 3.
xmkr clamp_gate clamp_gate vcr vcr sg13_hv_pmos w=20u l=0.5u as=11p ad=11p ps=41.1u pd=41.1u
xkr clamp_gate vnf vss naglad_nsrc
xmk vss clamp_gate isum vcr sg13_hv_pmos w=240u l=0.5u ng=12 as=51.6p ad=45.6p ps=285.2u pd=244.6u

* wire load
cw_eo eo vss 5f
cw_isum isum vss 8f
cw_k k vss 3f
cw_drive ep_drive vss 3f
cw_gate cascode_gate vss 3f
.ends naglad_out
