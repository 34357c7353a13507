* Naglad exponential sink cell

* Sinks Io*exp((b - x)/VT) from log node x. The reference pair holds d at
* x - VBE(Io) through the Enz-Punzenberger loop, so the sink's own signal
* current never modulates the reference. The parent joins loop_sense and
* loop_drive; a testbench breaks the loop there.
.subckt naglad_e_cell x b vcr vpu vnu vdd vss loop_sense loop_drive
* loop reference, same density as the sink
* Nx=16 keeps re*I below 0.05 VT at code 15
xqe1 c x d vss npn13G2 Nx=8
xqe2 c x d vss npn13G2 Nx=8
* sink
xqs1 x b d vss npn13G2 Nx=8
xqs2 x b d vss npn13G2 Nx=8

* reference collector cascode
* It holds the reference near vcr - VGS whatever the loop node does, which
* would otherwise saturate it when hot and overstress it when cold.
* wide, so its VGS stays low up to Io(15)
xmc k vcr c vss sg13_hv_nmos w=80u l=0.45u ng=4 as=22p ad=22p ps=90u pd=90u

* Io into the loop node
xp1 k vpu vdd naglad_psrc
xp2 k vpu vdd naglad_psrc
xp3 k vpu vdd naglad_psrc
xp4 k vpu vdd naglad_psrc
xp5 k vpu vdd naglad_psrc
xp6 k vpu vdd naglad_psrc
xp7 k vpu vdd naglad_psrc
xp8 k vpu vdd naglad_psrc

* loop follower, Io/8
* A second unit added about 7 degrees of margin, but in a full-scale input
* step it pulled loop_sense down so fast that the follower saw 1.62 V (fast).
xqf vcr k loop_sense vss npn13G2 Nx=2
xnf loop_sense vnu vss naglad_nsrc

* loop device, 2 Io at 0.4 V drain
xmf d loop_drive vss vss sg13_hv_nmos w=40u l=0.45u ng=2 as=20p ad=20p ps=82u pd=82u

* loop compensation
* 0.25 pF on k sets the crossover near 860 MHz at code 8 with 55 degrees of
* margin, and 48 to 60 degrees over the codes and corners. On its own device
* capacitance the loop crossed near 2.6 GHz with no margin and oscillated.
xck k vss cap_cmim w=12.9u l=12.9u

* wire load
cwk k vss 5f
cwd d vss 8f
cwg loop_sense vss 3f
.ends naglad_e_cell
