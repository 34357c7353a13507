* Naglad bench fixture

.include benches/naglad_parts.inc

* supplies
* vdd ramps from vdd_start over ramp_time in transients; a deck without a
* ramp leaves both at their defaults and sees a constant supply
vdd vdd 0 dc {vdd} pwl(0 {vdd_start} {ramp_time} {vdd})
vddd vddd 0 dc {vddd} pwl(0 {vdd_start*vddd/vdd} {ramp_time} {vddd})
xcodes fc0 fc1 fc2 fc3 b0 b1 0 naglad_codes code={code} boost={boost} level={vddd}

* source, filter and load
xsrc src feed 0 naglad_norton
* senses the current that enters iin, after the coupling capacitor
vin feed iin 0
xdut iin iout fc0 fc1 fc2 fc3 b0 b1 vddd vdd 0 naglad_top
vmeas load iout 0
xload vdd load naglad_load

* bias probes: one more unit on the fixed line (I_in0/8) and one more
* reference output cell (the reference current)
xpin0 pin0 xdut.xcore.vpf vdd naglad_psrc
vpin0 pin0 0 1.6
xpref pref xdut.xcore.xref.vpo xdut.xcore.xref.vc vdd naglad_ref_pcell
vpref pref 0 0.9
