* Naglad output section

.subckt naglad_out x7 u6 isum iout r0 vcr vpu vnu vpf vnf vdd vss ep_sense ep_drive

* C7 unit array
* Sixteen 32.9 um squares give 26.07 pF. The HBTs and sinks on x7 add about 0.23 pF, which brings the node to 26.3 pF.
xc7a x7 vss cap_cmim w=32.9u l=32.9u
xc7b x7 vss cap_cmim w=32.9u l=32.9u
xc7c x7 vss cap_cmim w=32.9u l=32.9u
xc7d x7 vss cap_cmim w=32.9u l=32.9u
xc7e x7 vss cap_cmim w=32.9u l=32.9u
xc7f x7 vss cap_cmim w=32.9u l=32.9u
xc7g x7 vss cap_cmim w=32.9u l=32.9u
xc7h x7 vss cap_cmim w=32.9u l=32.9u
xc7i x7 vss cap_cmim w=32.9u l=32.9u
xc7j x7 vss cap_cmim w=32.9u l=32.9u
xc7k x7 vss cap_cmim w=32.9u l=32.9u
xc7l x7 vss cap_cmim w=32.9u l=32.9u
xc7m x7 vss cap_cmim w=32.9u l=32.9u
xc7n x7 vss cap_cmim w=32.9u l=32.9u
xc7o x7 vss cap_cmim w=32.9u l=32.9u
xc7p x7 vss cap_cmim w=32.9u l=32.9u

* L6 source into x7
* four times the Nx=2 up-shift diode on u6, which carries Io/4
xqs vcr u6 x7 vss npn13G2 Nx=8

* RL sink of Io
xrl1 x7 vnu vss naglad_nsrc
xrl2 x7 vnu vss naglad_nsrc
xrl3 x7 vnu vss naglad_nsrc
xrl4 x7 vnu vss naglad_nsrc

* expander pair on eo
* Qr and Qx have 60 emitters each (re = 0.48 ohm). The re.I drop sets HD2 near re.I/(4 VT) at m = 0.5, so the pair is sized for THD and not only for re.I below 0.05 VT.
xqr1 ep_sense r0 eo vss npn13G2 Nx=10
xqr2 ep_sense r0 eo vss npn13G2 Nx=10
xqr3 ep_sense r0 eo vss npn13G2 Nx=10
xqr4 ep_sense r0 eo vss npn13G2 Nx=10
xqr5 ep_sense r0 eo vss npn13G2 Nx=10
xqr6 ep_sense r0 eo vss npn13G2 Nx=10
xqx1 isum x7 eo vss npn13G2 Nx=10
xqx2 isum x7 eo vss npn13G2 Nx=10
xqx3 isum x7 eo vss npn13G2 Nx=10
xqx4 isum x7 eo vss npn13G2 Nx=10
xqx5 isum x7 eo vss npn13G2 Nx=10
xqx6 isum x7 eo vss npn13G2 Nx=10

* EP loop holding Qr at I_out0
* ep_sense and ep_drive must be joined by the parent. They are separate pins so a testbench can break the loop.
xep1 ep_sense vpf vdd naglad_psrc
xep2 ep_sense vpf vdd naglad_psrc
xep3 ep_sense vpf vdd naglad_psrc
xep4 ep_sense vpf vdd naglad_psrc
* wide enough that ep_sense sits near 1 V, matching the VCE of Qx
xmep eo ep_drive vss vss sg13_hv_nmos w=20u l=0.5u as=11p ad=11p ps=41.1u pd=41.1u

* output cascode
xmc iout cascode_gate isum vss sg13_hv_nmos w=20u l=0.5u as=11p ad=11p ps=41.1u pd=41.1u

* cascode gate replica
* Quarter-width diode at a quarter of the current, standing on 24 kohm so isum copies 1.0 V.
xrep cascode_gate vpf vdd naglad_psrc
xmr cascode_gate cascode_gate replica vss sg13_hv_nmos w=5u l=0.5u as=2.75p ad=2.75p ps=11.1u pd=11.1u
xrr replica vss vss rppd w=0.5u l=47.5u
xcg cascode_gate vss cap_cmim w=20u l=20u

* isum clamp for tap reversal
* Mk is four times Mkr, so it sinks 50 uA with isum near 1.38 V and leaks about 50 nA at 1.0 V.
xkr clamp_ref vpf vdd naglad_psrc
xmkr clamp_gate clamp_gate clamp_ref clamp_ref sg13_hv_pmos w=10u l=0.5u as=5.5p ad=5.5p ps=21.1u pd=21.1u
xrk clamp_gate vss vss rppd w=0.5u l=27.5u
xmk vss clamp_gate isum isum sg13_hv_pmos w=40u l=0.5u as=22p ad=22p ps=81.1u pd=81.1u

* wire load
cw_eo eo vss 5f
cw_isum isum vss 5f
cw_sense ep_sense vss 3f
cw_gate cascode_gate vss 3f
.ends naglad_out
