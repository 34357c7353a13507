* Naglad exponential sink cell

* Sinks Io*exp((b - x)/VT) from log node x. The reference npn holds d at
* x - VBE(Io) through the Enz-Punzenberger loop, so the sink's own signal
* current never modulates the reference.
.subckt naglad_e_cell x b vpu vdd vss
* loop reference, same density as the sink
xqe k x d vss npn13G2 Nx=8
* sink, Nx=8 keeps re*I below 0.05 VT at code 15
xqs x b d vss npn13G2 Nx=8
* Io into the reference collector
xp1 k vpu vdd naglad_psrc
xp2 k vpu vdd naglad_psrc
xp3 k vpu vdd naglad_psrc
xp4 k vpu vdd naglad_psrc
* loop device, 2 Io at 0.4 V drain
xmf d k vss vss sg13_hv_nmos w=20u l=0.45u as=10p ad=10p ps=41u pd=41u

* wire load
cwk k vss 5f
cwd d vss 5f
.ends naglad_e_cell
