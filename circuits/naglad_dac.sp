* Naglad cutoff and boost DAC

* unit sink, one eighth of the reference current (1.96 uA)
.subckt naglad_dac_sink d vn vss
* 10 kohm, 20 mV of degeneration is all the headroom under the switch allows
xr s vss vss rppd w=0.5u l=20u
* long for output resistance at a drain near 0.9 V
xm d vn s vss sg13_hv_nmos w=1u l=2u as=0.55p ad=0.55p ps=3.1u pd=3.1u
.ends naglad_dac_sink

* boost sink, 23/8 of a unit (5.64 uA)
.subckt naglad_dac_ksink d vn vss
* W and the degeneration width both scale by 2.875 to keep the current density
xr s vss vss rppd w=1.4375u l=20u
xm d vn s vss sg13_hv_nmos w=2.875u l=2u as=1.58p ad=1.58p ps=6.6u pd=6.6u
.ends naglad_dac_ksink

* steering pair under two cascodes
.subckt naglad_dac_switch out dump sel ref vcas c vss
* wide lv pair stays in weak inversion, 0.6 V of gate swing steers completely
xon d1 sel c vss sg13_lv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u
xoff d2 ref c vss sg13_lv_nmos w=2u l=0.5u as=1p ad=1p ps=5u pd=5u
* hv cascodes keep the lv drains below 1.5 V
xc1 out vcas d1 vss sg13_hv_nmos w=1u l=0.5u as=0.55p ad=0.55p ps=3.1u pd=3.1u
xc2 dump vcas d2 vss sg13_hv_nmos w=1u l=0.5u as=0.55p ad=0.55p ps=3.1u pd=3.1u
.ends naglad_dac_switch

* one cutoff unit
.subckt naglad_dac_cell out dump sel ref vcas vn vss
xs c vn vss naglad_dac_sink
xw out dump sel ref vcas c vss naglad_dac_switch
.ends naglad_dac_cell

* one boost unit
.subckt naglad_dac_kcell out dump sel ref vcas vn vss
xs c vn vss naglad_dac_ksink
xw out dump sel ref vcas c vss naglad_dac_switch
.ends naglad_dac_kcell

.subckt naglad_dac vdd vss vddd fc0 fc1 fc2 fc3 b0 b1 iin iu ik

* input mirror, eight units take the 15.7 uA reference
xd1 iin iin vss naglad_dac_sink
xd2 iin iin vss naglad_dac_sink
xd3 iin iin vss naglad_dac_sink
xd4 iin iin vss naglad_dac_sink
xd5 iin iin vss naglad_dac_sink
xd6 iin iin vss naglad_dac_sink
xd7 iin iin vss naglad_dac_sink
xd8 iin iin vss naglad_dac_sink
xcn iin vss cap_cmim w=40u l=40u

* cascode gate, two hv diodes below a resistor from vdd
xrcas vdd vcas vss rppd w=0.5u l=270u
xdc1 vcas vcas mid vss sg13_hv_nmos w=1u l=4u as=0.55p ad=0.55p ps=3.1u pd=3.1u
xdc2 mid mid vss vss sg13_hv_nmos w=1u l=4u as=0.55p ad=0.55p ps=3.1u pd=3.1u
xccas vcas vss cap_cmim w=26u l=26u

* dump-side gate at half of vddd
xrr1 vddd ref vss rppd w=0.5u l=115u
xrr2 ref vss vss rppd w=0.5u l=115u
xcref ref vss cap_cmim w=26u l=26u

* offset, 2.5 LSB always on
xo1 iu vdd vddd ref vcas iin vss naglad_dac_cell
xo2 iu vdd vddd ref vcas iin vss naglad_dac_cell
xo3 iu vdd vddd ref vcas iin vss naglad_dac_cell
xo4 iu vdd vddd ref vcas iin vss naglad_dac_cell
xo5 iu vdd vddd ref vcas iin vss naglad_dac_cell

* bit 0
xa1 iu vdd fc0 ref vcas iin vss naglad_dac_cell
xa2 iu vdd fc0 ref vcas iin vss naglad_dac_cell

* bit 1
xb1 iu vdd fc1 ref vcas iin vss naglad_dac_cell
xb2 iu vdd fc1 ref vcas iin vss naglad_dac_cell
xb3 iu vdd fc1 ref vcas iin vss naglad_dac_cell
xb4 iu vdd fc1 ref vcas iin vss naglad_dac_cell

* bit 2
xc1 iu vdd fc2 ref vcas iin vss naglad_dac_cell
xc2 iu vdd fc2 ref vcas iin vss naglad_dac_cell
xc3 iu vdd fc2 ref vcas iin vss naglad_dac_cell
xc4 iu vdd fc2 ref vcas iin vss naglad_dac_cell
xc5 iu vdd fc2 ref vcas iin vss naglad_dac_cell
xc6 iu vdd fc2 ref vcas iin vss naglad_dac_cell
xc7 iu vdd fc2 ref vcas iin vss naglad_dac_cell
xc8 iu vdd fc2 ref vcas iin vss naglad_dac_cell

* bit 3
xe1 iu vdd fc3 ref vcas iin vss naglad_dac_cell
xe2 iu vdd fc3 ref vcas iin vss naglad_dac_cell
xe3 iu vdd fc3 ref vcas iin vss naglad_dac_cell
xe4 iu vdd fc3 ref vcas iin vss naglad_dac_cell
xe5 iu vdd fc3 ref vcas iin vss naglad_dac_cell
xe6 iu vdd fc3 ref vcas iin vss naglad_dac_cell
xe7 iu vdd fc3 ref vcas iin vss naglad_dac_cell
xe8 iu vdd fc3 ref vcas iin vss naglad_dac_cell
xe9 iu vdd fc3 ref vcas iin vss naglad_dac_cell
xe10 iu vdd fc3 ref vcas iin vss naglad_dac_cell
xe11 iu vdd fc3 ref vcas iin vss naglad_dac_cell
xe12 iu vdd fc3 ref vcas iin vss naglad_dac_cell
xe13 iu vdd fc3 ref vcas iin vss naglad_dac_cell
xe14 iu vdd fc3 ref vcas iin vss naglad_dac_cell
xe15 iu vdd fc3 ref vcas iin vss naglad_dac_cell
xe16 iu vdd fc3 ref vcas iin vss naglad_dac_cell

* boost bits
xk1 ik vdd b0 ref vcas iin vss naglad_dac_kcell
xk2 ik vdd b1 ref vcas iin vss naglad_dac_kcell
xk3 ik vdd b1 ref vcas iin vss naglad_dac_kcell

* wire load
cw1 iin vss 20f
cw2 iu vss 30f
cw3 ik vss 10f
cw4 ref vss 20f
cw5 vcas vss 20f
.ends naglad_dac
