* Naglad power-on hold

* While the supply rises, its slope across xc lifts rise above bias, xm and
* xm2 pull hold and hold2 down from vdd, and the switches pull the source gate
* lines to vdd, so no source of the signal path conducts and the sink lines,
* mirrors of the source lines, stay off too. With every line on, a ramp through
* 1.7 V rails every loop and the transient stops there (design notes). Once the
* supply stops rising, rise decays onto bias with xr, and the fixed lines come
* up before the code lines.
* At DC rise equals bias, xm and xm2 carry two and eight times the trickle,
* and hold and hold2 sit about 0.1 V and 0.16 V under vdd, so every switch is
* off. gmin stepping is meant to pull rise and bias down and keep the hold
* off; with an rhigh resistor as xr it did not (see xr).
.subckt naglad_hold vpf vpu vpk vdd vss
* threshold replica, about 1 uA
xtb bias vss vdd vdd sg13_hv_pmos w=0.5u l=40u as=0.3p ad=0.3p ps=2.2u pd=2.2u
xdb bias bias vss vss sg13_hv_nmos w=2u l=1u as=1.1p ad=1.1p ps=5.1u pd=5.1u

* 20 pF and about 1 Mohm, 20 us: rise sits about 0.6 V above bias on a 100 us ramp to 3.3 V
xc vdd rise cap_cmim w=115u l=115u
* The resistor is a long hv NMOS in triode with its gate on vdd. An rhigh
* resistor there (rhigh, 0.5u by 370u) lifted rise 0.39 V above bias while
* the operating-point search stepped gmin near 1e-7 S, which turned the hold
* on and cut every code line off in the middle of the search; from there the
* search found no operating point (cell_loops at slow, code 15).
xr rise vdd bias vss sg13_hv_nmos w=0.5u l=100u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* twice xdb, so the hold needs no more than a few tens of millivolts of rise
xm hold rise vss vss sg13_hv_nmos w=4u l=1u as=2.2p ad=2.2p ps=9.1u pd=9.1u
* 40 kohm, low enough that hold stays near vdd under gmin stepping
xrh vdd hold vdd rppd w=0.5u l=77u

* code lines, released about 10 us after the fixed lines
* Four times xm stays on until rise has fallen about 45 mV further. Releasing
* every line at once rang the ladder at -40 C and stopped the transient.
xm2 hold2 rise vss vss sg13_hv_nmos w=16u l=1u as=8.8p ad=8.8p ps=34u pd=34u
* 20 kohm keeps the DC drop at 0.16 V
xrh2 vdd hold2 vdd rppd w=0.5u l=38.5u

* each switch carries its line's full current with little drop
xsf vpf hold vdd vdd sg13_hv_pmos w=4u l=0.5u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xsu vpu hold2 vdd vdd sg13_hv_pmos w=4u l=0.5u as=2.2p ad=2.2p ps=9.1u pd=9.1u
xsk vpk hold2 vdd vdd sg13_hv_pmos w=4u l=0.5u as=2.2p ad=2.2p ps=9.1u pd=9.1u
.ends naglad_hold
