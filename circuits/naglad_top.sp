* Naglad filter top level

.include circuits/naglad_psrc.sp
.include circuits/naglad_nsrc.sp
.include circuits/naglad_ref.sp
.include circuits/naglad_dac.sp
.include circuits/naglad_bias.sp
.include circuits/naglad_e_cell.sp
.include circuits/naglad_c_cell.sp
.include circuits/naglad_r_cell.sp
.include circuits/naglad_tap_cell.sp
.include circuits/naglad_ladder.sp
.include circuits/naglad_logcomp.sp
.include circuits/naglad_out.sp

.subckt naglad_top iin iout fc0 fc1 fc2 fc3 b0 b1 vddd vdd vss
* reference, cutoff DAC and bias lines
xref vdd vss idac ifix ilvl naglad_ref
xdac vdd vss vddd fc0 fc1 fc2 fc3 b0 b1 idac iu ik naglad_dac
xbias vdd vss iu ik ifix ilvl vpu vnu vpf vnf vpk r0 vcr naglad_bias

* signal path
xlc iin iin x1 r0 vcr vpu vnu vpf vnf vdd vss naglad_logcomp
xlad x1 x7 u6 r0 vcr vpu vnu vpk vpf isum vdd vss naglad_ladder
xout x7 u6 isum iout r0 vcr vpu vnu vpf vnf vdd vss ep ep naglad_out

* wire load on the long bias lines
cwvpu vpu vss 50f
cwvnu vnu vss 50f
cwr0 r0 vss 30f
.ends naglad_top
