* Naglad ladder, RS and C1 to L6 with boost tap

* Every state is a grounded log node at r0. A neighbour enters as a source
* (emitter follower from its up-shifted node) or as a sink (e cell reading
* its log node directly), so the node equation is C*VT*de/dt = Io*(e_a - e_b).
* Each follower's collector sits under its own cascode on vfc (r0 + VBE +
* VGS, built in naglad_bias), so it follows the follower's own base level and
* no two cells share a collector node.
* Capacitors are g*C_u with C_u = 23 pF at 1.5 fF/um2, trimmed for the
* device capacitance on each node.
.subckt naglad_ladder x1 x7 u6 r0 vrc vfc vcl vpu vnu vpk vpf vnf isum vdd vss
* RS and C1
xrs x1 vnu vss naglad_r_cell
xn1 x1 u1 vpu vnu vdd vss naglad_c_cell cw=56.5u cl=56.5u
xs1 x1 x2 vcl vrc vpu vnf vdd vss f1 f1 naglad_e_cell

* L2
xq2a c2 u1 x2 vss npn13G2 Nx=8
xq2b c2 u1 x2 vss npn13G2 Nx=8
xm2 vdd vfc c2 vss sg13_hv_nmos w=240u l=0.45u ng=12 as=66p ad=66p ps=270u pd=270u
xn2 x2 u2 vpu vnu vdd vss naglad_c_cell cw=87.6u cl=87.6u
xs2 x2 x3 vcl vrc vpu vnf vdd vss f2 f2 naglad_e_cell

* C3
xq3a c3 u2 x3 vss npn13G2 Nx=8
xq3b c3 u2 x3 vss npn13G2 Nx=8
xm3 vdd vfc c3 vss sg13_hv_nmos w=240u l=0.45u ng=12 as=66p ad=66p ps=270u pd=270u
xn3 x3 u3 vpu vnu vdd vss naglad_c_cell cw=101u cl=101u
xs3 x3 x4 vcl vrc vpu vnf vdd vss f3 f3 naglad_e_cell

* L4
xq4a c4 u3 x4 vss npn13G2 Nx=8
xq4b c4 u3 x4 vss npn13G2 Nx=8
xm4 vdd vfc c4 vss sg13_hv_nmos w=240u l=0.45u ng=12 as=66p ad=66p ps=270u pd=270u
xn4 x4 u4 vpu vnu vdd vss naglad_c_cell cw=107.4u cl=107.4u
xs4 x4 x5 vcl vrc vpu vnf vdd vss f4 f4 naglad_e_cell

* C5
xq5a c5 u4 x5 vss npn13G2 Nx=8
xq5b c5 u4 x5 vss npn13G2 Nx=8
xm5 vdd vfc c5 vss sg13_hv_nmos w=240u l=0.45u ng=12 as=66p ad=66p ps=270u pd=270u
xn5 x5 u5 vpu vnu vdd vss naglad_c_cell cw=115.7u cl=115.7u
xs5 x5 x6 vcl vrc vpu vnf vdd vss f5 f5 naglad_e_cell

* L6
xq6a c6 u5 x6 vss npn13G2 Nx=8
xq6b c6 u5 x6 vss npn13G2 Nx=8
xm6 vdd vfc c6 vss sg13_hv_nmos w=240u l=0.45u ng=12 as=66p ad=66p ps=270u pd=270u
xn6 x6 u6 vpu vnu vdd vss naglad_c_cell cw=127.9u cl=127.9u
xs6 x6 x7 vcl vrc vpu vnf vdd vss f6 f6 naglad_e_cell

* boost tap
xtap x5 x6 x7 r0 vrc vpk vpf vnf isum vdd vss ft ft naglad_tap_cell
.ends naglad_ladder
