* Naglad cutoff and boost DAC

* unit sink, one eighth of the reference current (1.96 uA)
.subckt naglad_dac_sink d vn vss
* 10 kohm, 20 mV of degeneration is all the headroom under the switch allows
xr s vss vss rppd w=0.5u l=20u
* long for output resistance at a drain near 0.9 V
xm d vn s vss sg13_hv_nmos w=1u l=2u as=0.55p ad=0.55p ps=3.1u pd=3.1u
.ends naglad_dac_sink

* cutoff sink, eight unit sinks wide (15.7 uA)
* Eight fingers of the unit's width: one 8u finger ran 7 % under eight units.
.subckt naglad_dac_csink d vn vss
xr s vss vss rppd w=4u l=20u
xm d vn s vss sg13_hv_nmos w=8u l=2u ng=8 as=1.82p ad=1.52p ps=13.6u pd=11.0u
.ends naglad_dac_csink

* steering pair under two cascodes
.subckt naglad_dac_switch out dump sel ref vcas c vss
* The dump side is held at vddd/2 instead of a complement, so no inverter is needed.
* In weak inversion 0.6 V of gate difference steers the whole current.
xon d1 sel c vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.6p ad=3.0p ps=21.6u pd=19.0u
xoff d2 ref c vss sg13_lv_nmos w=16u l=0.5u ng=8 as=3.6p ad=3.0p ps=21.6u pd=19.0u
* hv cascodes keep the lv drains below 1.5 V
xc1 out vcas d1 vss sg13_hv_nmos w=8u l=0.5u ng=8 as=1.82p ad=1.52p ps=13.6u pd=11.0u
xc2 dump vcas d2 vss sg13_hv_nmos w=8u l=0.5u ng=8 as=1.82p ad=1.52p ps=13.6u pd=11.0u
.ends naglad_dac_switch

* one cutoff unit
.subckt naglad_dac_cell out dump sel ref vcas vn vss
xs c vn vss naglad_dac_csink
xw out dump sel ref vcas c vss naglad_dac_switch
.ends naglad_dac_cell

* boost steering pair
* ten times the unit pair width for 23 times its current
.subckt naglad_dac_kswitch out dump sel ref vcas c vss
xon d1 sel c vss sg13_lv_nmos w=20u l=0.5u as=10p ad=10p ps=41u pd=41u
xoff d2 ref c vss sg13_lv_nmos w=20u l=0.5u as=10p ad=10p ps=41u pd=41u
xc1 out vcas d1 vss sg13_hv_nmos w=10u l=0.5u as=5.5p ad=5.5p ps=21u pd=21u
xc2 dump vcas d2 vss sg13_hv_nmos w=10u l=0.5u as=5.5p ad=5.5p ps=21u pd=21u
.ends naglad_dac_kswitch

* one boost unit
* The boost step (22.57 uA) is 23/16 of an LSB, so 23 unit sinks give exactly twice the step.
* naglad_bias spreads it over eight units, each then carrying I_k/4.
.subckt naglad_dac_kcell out dump sel ref vcas vn vss
xs1 c vn vss naglad_dac_sink
xs2 c vn vss naglad_dac_sink
xs3 c vn vss naglad_dac_sink
xs4 c vn vss naglad_dac_sink
xs5 c vn vss naglad_dac_sink
xs6 c vn vss naglad_dac_sink
xs7 c vn vss naglad_dac_sink
xs8 c vn vss naglad_dac_sink
xs9 c vn vss naglad_dac_sink
xs10 c vn vss naglad_dac_sink
xs11 c vn vss naglad_dac_sink
xs12 c vn vss naglad_dac_sink
xs13 c vn vss naglad_dac_sink
xs14 c vn vss naglad_dac_sink
xs15 c vn vss naglad_dac_sink
xs16 c vn vss naglad_dac_sink
xs17 c vn vss naglad_dac_sink
xs18 c vn vss naglad_dac_sink
xs19 c vn vss naglad_dac_sink
xs20 c vn vss naglad_dac_sink
xs21 c vn vss naglad_dac_sink
xs22 c vn vss naglad_dac_sink
xs23 c vn vss naglad_dac_sink
xw out dump sel ref vcas c vss naglad_dac_kswitch
.ends naglad_dac_kcell

.subckt naglad_dac vdd vss vddd fc0 fc1 fc2 fc3 b0 b1 iin iu ik

* iu carries Io, two cutoff sinks per LSB

* input mirror, eight units take the reference current
xd1 iin iin vss naglad_dac_sink
xd2 iin iin vss naglad_dac_sink
xd3 iin iin vss naglad_dac_sink
xd4 iin iin vss naglad_dac_sink
xd5 iin iin vss naglad_dac_sink
xd6 iin iin vss naglad_dac_sink
xd7 iin iin vss naglad_dac_sink
xd8 iin iin vss naglad_dac_sink
xcn iin vss cap_cmim w=40u l=40u

* cascode gate
* 156 kohm from vdd and two hv diodes give about 1.9 V at 9 uA, which keeps the lv drains below 1.5 V at 3.6 V
xrcas vdd vcas vss rppd w=0.5u l=300u
xdc1 vcas vcas mid vss sg13_hv_nmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xdc2 mid mid vss vss sg13_hv_nmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xccas vcas vss cap_cmim w=26u l=26u

* dump-side gate
* two 60 kohm from vddd, 10 uA
xrr1 vddd ref vss rppd w=0.5u l=115u
xrr2 ref vss vss rppd w=0.5u l=115u
xcref ref vss cap_cmim w=26u l=26u

* offset, 2.5 LSB, always on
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
