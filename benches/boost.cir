Naglad boost bench
.include circuits/naglad_top.sp
.param boost=0 vdd_start={vdd} ramp_time=1n
.include benches/naglad_bench.inc

isig 0 src dc 0 ac 1

.control
save i(vmeas) @n.xpin0.xm.nsg13_hv_pmos[ids] @n.xpref.xm.nsg13_hv_pmos[ids]

* boost code 0
ac dec 200 1e6 1e9
let h = i(vmeas)
write boost0.raw h
let in0 = real(@n.xpin0.xm.nsg13_hv_pmos[ids])
let ref = real(@n.xpref.xm.nsg13_hv_pmos[ids])
let in0_ua = 8e6*in0[0]
let iref_ua = 1e6*ref[0]
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"

* boost code 3; reset clears the saved device quantities
alterparam boost=3
reset
save i(vmeas) @n.xpin0.xm.nsg13_hv_pmos[ids] @n.xpref.xm.nsg13_hv_pmos[ids]
ac dec 200 1e6 1e9
let h = i(vmeas)
write boost3.raw h
let in0 = real(@n.xpin0.xm.nsg13_hv_pmos[ids])
let ref = real(@n.xpref.xm.nsg13_hv_pmos[ids])
let in0_ua = 8e6*in0[0]
let iref_ua = 1e6*ref[0]
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
