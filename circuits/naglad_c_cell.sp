* Naglad log-node cell

* Grounded capacitor of a C or L state with the node's shared up-shift.
* The diode puts u one VBE above x, and its Io/4 is returned to vss by a
* matched unit sink so the node's DC balance holds.
.subckt naglad_c_cell x u vpu vnu vdd vss params: cw=50u cl=50u
xc x vss cap_cmim w={cw} l={cl}
* up-shift diode, quarter area of the followers
xqd u u x vss npn13G2 Nx=2
xpd u vpu vdd naglad_psrc
xnd x vnu vss naglad_nsrc

* wire load
cwu u vss 5f
.ends naglad_c_cell
