Naglad step bench
.include circuits/naglad_top.sp
.param boost=0 vdd_start={vdd} ramp_time=1n
.include benches/naglad_bench.inc

* 80 uA step, a quarter of I_in0, 1 ns edge
isig 0 src dc 0 pwl(0 0 40n 0 41n 80u)

.control
save i(vmeas) i(vpin0) i(vpref)
op
let in0_ua = 8e6*i(vpin0)
let iref_ua = 1e6*i(vpref)
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"
* write the output alone, the step script measures it
tran 0.1n 200n
let iout = i(vmeas)
write step.raw iout
.endc
.end
