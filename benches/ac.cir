Naglad ac bench
.include circuits/naglad_top.sp
.param boost=0 vdd_start={vdd} ramp_time=1n
.include benches/naglad_bench.inc

isig 0 src dc 0 ac 1

.control
save i(vmeas) i(vin) @n.xpin0.xm.nsg13_hv_pmos[ids] @n.xpref.xm.nsg13_hv_pmos[ids]

* from 1 kHz, so the delay's low-frequency reference lies below every bias
* line's pole; 200 points a decade read the delay finely enough up to fc
ac dec 200 1e3 1e9

* Cutoff and gain are read from the output over the source current. The
* delay is read from the output over the current that enters iin, because
* the coupling capacitor's own delay near 1 kHz is a thousand times the
* filter's, and no model of it divides out that closely.
let h = i(vmeas)
let hin = i(vmeas)/i(vin)
write ac.raw h hin

* bias probes from the operating point of the ac run
let in0 = real(@n.xpin0.xm.nsg13_hv_pmos[ids])
let ref = real(@n.xpref.xm.nsg13_hv_pmos[ids])
let in0_ua = 8e6*in0[0]
let iref_ua = 1e6*ref[0]
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
