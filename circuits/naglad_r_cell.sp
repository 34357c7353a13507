* Naglad termination cell

* A constant Io out of the log node is the resistor R = VT/Io.
.subckt naglad_r_cell x vnu vss
xn1 x vnu vss naglad_nsrc
xn2 x vnu vss naglad_nsrc
xn3 x vnu vss naglad_nsrc
xn4 x vnu vss naglad_nsrc
xn5 x vnu vss naglad_nsrc
xn6 x vnu vss naglad_nsrc
xn7 x vnu vss naglad_nsrc
xn8 x vnu vss naglad_nsrc
.ends naglad_r_cell
