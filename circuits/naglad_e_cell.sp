* Naglad exponential sink cell

* Sinks Io*exp((b - x)/VT) from log node x. The reference pair holds d at
* x - VBE(Io) through the Enz-Punzenberger loop, so the sink's own signal
* current never modulates the reference. The parent joins loop_sense and
* loop_drive; a testbench breaks the loop there.
.subckt naglad_e_cell x b vcl vrc vpu vnf vdd vss loop_sense loop_drive
* loop reference, same density as the sink
* Nx=16 keeps re*I below 0.05 VT at code 15
xqe1 c x d vss npn13G2 Nx=8
xqe2 c x d vss npn13G2 Nx=8
* sink
xqs1 x b d vss npn13G2 Nx=8
xqs2 x b d vss npn13G2 Nx=8

* reference collector cascode
* vrc is gr0, r0 plus the r0 follower's VGS, so c sits at r0 plus that VGS
* less this device's VGS at Io: the reference keeps 0.57 V to 0.81 V of VCE
* at code 15 over fast, tt and slow (cell_loops runs).
xmc k vrc c vss sg13_hv_nmos w=80u l=0.45u ng=4 as=22p ad=22p ps=90u pd=90u

* Io into the loop node
xp1 k vpu vdd naglad_psrc
xp2 k vpu vdd naglad_psrc
xp3 k vpu vdd naglad_psrc
xp4 k vpu vdd naglad_psrc
xp5 k vpu vdd naglad_psrc
xp6 k vpu vdd naglad_psrc
xp7 k vpu vdd naglad_psrc
xp8 k vpu vdd naglad_psrc

* loop follower at two fixed units
* Its emitter drives the loop device's base directly: a 1.8 kohm level shift
* there, bypassed by 0.15 pF, made a pole with that base near the crossover
* and raised group delay at fast, code 15 from 7.8 % to 9.5 %. Four units
* instead of two left a bench without an operating point.
xqf cf k loop_sense vss npn13G2 Nx=2
* cascode on vrc, so cf sits near k at DC (base-collector within about
* 0.3 V of zero at every corner) and can rise no higher than vrc less a
* threshold when the follower turns off; on vfc it reached 2.06 V of VCE on
* the square wave's edge at fast (vce bench)
xmf vdd vrc cf vss sg13_hv_nmos w=40u l=0.45u ng=2 as=20p ad=20p ps=82u pd=82u
* clamp, off at DC: a threshold under vcl (r0's level), it holds loop_sense
* up when the follower turns off on a fast edge; with the vrc cascode alone
* the follower still saw 1.58 V of VCE there
xcl vdd vcl loop_sense vss sg13_hv_nmos w=2u l=0.45u as=1.1p ad=1.1p ps=5.1u pd=5.1u
xnf1 loop_sense vnf vss naglad_nsrc
xnf2 loop_sense vnf vss naglad_nsrc

* loop device, npn sink at 2 Io
* Its gm follows Io, so the loop's crossover scales with the cutoff at every
* code, and it needs only a VCE of 0.25 V where an hv NMOS at 2 Io(15) ran
* into triode with d near 0.4 V.
xqd1 d loop_drive vss vss npn13G2 Nx=8
xqd2 d loop_drive vss vss npn13G2 Nx=8

* loop compensation
* 1.5 pF: 45.8 deg at fast, code 15 and 74 to 80 deg at code 0
* (cell_loops); 0.5 pF gave 36.7 deg there, 1.0 pF 34 deg without the shift
xck k vss cap_cmim w=31.6u l=31.6u

* wire load
cwk k vss 5f
cwd d vss 8f
cwg loop_sense vss 3f
.ends naglad_e_cell
