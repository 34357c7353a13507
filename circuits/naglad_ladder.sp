* Naglad ladder, RS and C1 to L6 with boost tap

* Every state is a grounded log node at r0. A neighbour enters as a source
* (emitter follower from its up-shifted node) or as a sink (e cell reading
* its log node directly), so the node equation is C*VT*de/dt = Io*(e_a - e_b).
* Capacitors are g*C_u with C_u = 11.5 pF at 1.5 fF/um2, trimmed for the
* device capacitance on each node.
.subckt naglad_ladder x1 x7 u6 r0 vcr vpu vnu vpk vpf isum vdd vss
* RS and C1
xrs x1 vnu vss naglad_r_cell
xn1 x1 u1 vpu vnu vdd vss naglad_c_cell cw=40u cl=40u
xs1 x1 x2 vpu vdd vss naglad_e_cell

* L2
xq2 vcr u1 x2 vss npn13G2 Nx=8
xn2 x2 u2 vpu vnu vdd vss naglad_c_cell cw=62u cl=62u
xs2 x2 x3 vpu vdd vss naglad_e_cell

* C3
xq3 vcr u2 x3 vss npn13G2 Nx=8
xn3 x3 u3 vpu vnu vdd vss naglad_c_cell cw=71u cl=71u
xs3 x3 x4 vpu vdd vss naglad_e_cell

* L4
xq4 vcr u3 x4 vss npn13G2 Nx=8
xn4 x4 u4 vpu vnu vdd vss naglad_c_cell cw=76u cl=76u
xs4 x4 x5 vpu vdd vss naglad_e_cell

* C5
xq5 vcr u4 x5 vss npn13G2 Nx=8
xn5 x5 u5 vpu vnu vdd vss naglad_c_cell cw=81u cl=81u
xs5 x5 x6 vpu vdd vss naglad_e_cell

* L6
xq6 vcr u5 x6 vss npn13G2 Nx=8
xn6 x6 u6 vpu vnu vdd vss naglad_c_cell cw=90u cl=90u
xs6 x6 x7 vpu vdd vss naglad_e_cell

* boost tap
xtap x5 x6 x7 r0 vcr vpk vpf isum vdd vss naglad_tap_cell
.ends naglad_ladder
