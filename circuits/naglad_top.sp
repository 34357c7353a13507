* Naglad filter top level

.include circuits/naglad_psrc.sp
.include circuits/naglad_nsrc.sp
.include circuits/naglad_ref.sp
.include circuits/naglad_dac.sp
.include circuits/naglad_bias.sp
.include circuits/naglad_por.sp
.include circuits/naglad_e_cell.sp
.include circuits/naglad_c_cell.sp
.include circuits/naglad_r_cell.sp
.include circuits/naglad_tap_cell.sp
.include circuits/naglad_ladder.sp
.include circuits/naglad_logcomp.sp
.include circuits/naglad_out.sp

* whole filter with its four loops open at their break pins
.subckt naglad_core iin iout fc0 fc1 fc2 fc3 b0 b1 vddd vdd vss
+ ref_sense ref_drive in_sense in_drive ve_sense ve_drive ep_sense ep_drive
* reference, cutoff DAC and bias lines
xref vdd vss idac ifix ilvl ref_sense ref_drive naglad_ref
xdac vdd vss vddd fc0 fc1 fc2 fc3 b0 b1 idac vpu vpk naglad_dac
xbias vdd vss vpu vpk ifix ilvl vnu vnr vpf vnf r0 vcr vcg vset vrc vfc vcl vcz naglad_bias
xpor vpf vpu vpk vdd vss naglad_por

* signal path
xlc iin in_sense in_drive ve_sense ve_drive x1 r0 vcz vfc vset vpu vnu vnr vpf vnf vdd vss naglad_logcomp
xlad x1 x7 u6 r0 vrc vfc vcl vpu vnu vpk vpf vnf isum vdd vss naglad_ladder
xout x7 u6 isum iout r0 vcr vfc vcg vpu vnu vpf vnf vdd vss ep_sense ep_drive naglad_out

* wire load on the long bias lines
cwvpu vpu vss 50f
cwvnu vnu vss 50f
cwr0 r0 vss 30f
.ends naglad_core

.subckt naglad_top iin iout fc0 fc1 fc2 fc3 b0 b1 vddd vdd vss
xcore iin iout fc0 fc1 fc2 fc3 b0 b1 vddd vdd vss
+ ref_loop ref_loop in_loop in_loop ve_loop ve_loop ep_loop ep_loop naglad_core
.ends naglad_top
