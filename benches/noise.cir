Naglad noise bench
.include circuits/naglad_top.sp
.param boost=0 vdd_start={vdd} ramp_time=1n
.include benches/naglad_bench.inc

isig 0 src dc 0 ac 1

* Output current as a voltage, so .noise refers the noise to iout itself.
* The source and load resistors are noiseless, so only the filter's own noise counts.
hsense nout 0 vmeas 1

* Band: 1 kHz to the output current's own -3 dB point, which the ac run finds.
* The sweep runs 10 % past it and the bench script integrates up to it.
.control
save i(vmeas) @n.xpin0.xm.nsg13_hv_pmos[ids] @n.xpref.xm.nsg13_hv_pmos[ids]
ac dec 200 1e6 1e9
let h = i(vmeas)
write noise_ac.raw h

* bias probes from the operating point of the ac run
let in0 = real(@n.xpin0.xm.nsg13_hv_pmos[ids])
let ref = real(@n.xpref.xm.nsg13_hv_pmos[ids])
let in0_ua = 8e6*in0[0]
let iref_ua = 1e6*ref[0]
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"

let mag = db(h)
meas ac ref find mag at=1e6
let target = ref - 3.0103
meas ac fcut when mag=target fall=1
let fstop = 1.1*fcut

* clear the save list, which would also drop the noise vectors
delete all
noise v(nout) isig dec 40 1e3 $&fstop 1
setplot noise1
write noise_spectrum.raw onoise_spectrum
setplot noise2
write noise_total.raw all
.endc
.end
