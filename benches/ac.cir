Naglad ac bench
.include circuits/naglad_top.sp
.param boost=0 vdd_start={vdd} ramp_time=1n
.include benches/naglad_bench.inc

isig 0 src dc 0 ac 1

.control
save i(vmeas) i(vpin0) i(vpref)
op
let in0_ua = 8e6*i(vpin0)
let iref_ua = 1e6*i(vpref)
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"
* 200 points a decade, so the group delay is read finely enough up to fc
ac dec 200 1e6 1e9
let h = i(vmeas)
write ac.raw h
.endc
.end
