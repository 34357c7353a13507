* Naglad log-node cell

* Grounded capacitor of a C or L state with the node's shared up-shift.
* The diode puts u one VBE above x at Io, the followers' own density, and a
* matched Io sink returns its current so the node's DC balance holds.
.subckt naglad_c_cell x u vpu vnu vdd vss params: cw=50u cl=50u
xc x vss cap_cmim w={cw} l={cl}

* up-shift diode, Nx=16 like the followers
xqd1 u u x vss npn13G2 Nx=8
xqd2 u u x vss npn13G2 Nx=8
xpd1 u vpu vdd naglad_psrc
xpd2 u vpu vdd naglad_psrc
xpd3 u vpu vdd naglad_psrc
xpd4 u vpu vdd naglad_psrc
xpd5 u vpu vdd naglad_psrc
xpd6 u vpu vdd naglad_psrc
xpd7 u vpu vdd naglad_psrc
xpd8 u vpu vdd naglad_psrc

* return of the diode current
xnd1 x vnu vss naglad_nsrc
xnd2 x vnu vss naglad_nsrc
xnd3 x vnu vss naglad_nsrc
xnd4 x vnu vss naglad_nsrc
xnd5 x vnu vss naglad_nsrc
xnd6 x vnu vss naglad_nsrc
xnd7 x vnu vss naglad_nsrc
xnd8 x vnu vss naglad_nsrc

* wire load
cwu u vss 8f
.ends naglad_c_cell
