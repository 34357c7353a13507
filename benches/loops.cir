Naglad loops bench
.include circuits/naglad_top.sp
* the loop rows name no code: mid code
.param code=8 boost=0 vdd_start={vdd} ramp_time=1n
.param ref_v=0 ref_i=0 in_v=0 in_i=0 ve_v=0 ve_i=0 ep_v=0 ep_i=0
.include benches/naglad_parts.inc

* supplies and code pins as in every bench
vdd vdd 0 dc {vdd}
vddd vddd 0 dc {vddd}
xcodes fc0 fc1 fc2 fc3 b0 b1 0 naglad_codes code={code} boost={boost} level={vddd}

* the whole filter with its four loops open at their break pins
xsrc src iin 0 naglad_norton
isig 0 src dc 0
xdut iin iout fc0 fc1 fc2 fc3 b0 b1 vddd vdd 0 ref_b ref_a in_b in_a ve_b ve_a ep_a ep_b naglad_core
vmeas load iout 0
xload vdd load naglad_load

* Each loop is closed again through a 0 V probe from its driving side a to its
* driven side b, so the operating point is the closed loop's. One run injects
* 1 V in series (b = a + 1), the other 1 A into b.
vref ref_b ref_a dc 0 ac {ref_v}
iref 0 ref_b dc 0 ac {ref_i}
vin in_b in_a dc 0 ac {in_v}
iin_probe 0 in_b dc 0 ac {in_i}
vve ve_b ve_a dc 0 ac {ve_v}
ive 0 ve_b dc 0 ac {ve_i}
vep ep_b ep_a dc 0 ac {ep_v}
iep 0 ep_b dc 0 ac {ep_i}

* bias probes
xpin0 pin0 xdut.vpf vdd naglad_psrc
vpin0 pin0 0 1.6
xpref pref xdut.xref.vpo xdut.xref.vc vdd naglad_ref_pcell
vpref pref 0 0.9

.control
* reference loop
alterparam ref_v=1
reset
* save after the reset, which drops the list
save v(ref_a) v(ref_b) i(vref) v(in_a) v(in_b) i(vin) v(ve_a) v(ve_b) i(vve) v(ep_a) v(ep_b) i(vep) @n.xpin0.xm.nsg13_hv_pmos[ids] @n.xpref.xm.nsg13_hv_pmos[ids]
ac dec 50 1e2 1e9
* read the bias probes from the analysis' own operating point
let in0 = real(@n.xpin0.xm.nsg13_hv_pmos[ids])
let iref = real(@n.xpref.xm.nsg13_hv_pmos[ids])
let in0_ua = 8e6*in0[0]
let iref_ua = 1e6*iref[0]
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"
let va = v(ref_a)
let vb = v(ref_b)
write loop_ref_v.raw va vb
alterparam ref_v=0
alterparam ref_i=1
reset
ac dec 50 1e2 1e9
let ib = i(vref)
write loop_ref_i.raw ib
alterparam ref_i=0

* input loop
alterparam in_v=1
reset
ac dec 50 1e5 1e11
let va = v(in_a)
let vb = v(in_b)
write loop_in_v.raw va vb
alterparam in_v=0
alterparam in_i=1
reset
ac dec 50 1e5 1e11
let ib = i(vin)
write loop_in_i.raw ib
alterparam in_i=0

* compressor emitter loop
alterparam ve_v=1
reset
ac dec 50 1e5 1e11
let va = v(ve_a)
let vb = v(ve_b)
write loop_ve_v.raw va vb
alterparam ve_v=0
alterparam ve_i=1
reset
ac dec 50 1e5 1e11
let ib = i(vve)
write loop_ve_i.raw ib
alterparam ve_i=0

* expander loop
alterparam ep_v=1
reset
ac dec 50 1e5 1e11
let va = v(ep_a)
let vb = v(ep_b)
write loop_ep_v.raw va vb
alterparam ep_v=0
alterparam ep_i=1
reset
ac dec 50 1e5 1e11
let ib = i(vep)
write loop_ep_i.raw ib
.endc
.end
