Naglad startup bench
.include circuits/naglad_top.sp
* the startup row names no code: mid code
.param code=8 boost=0 vdd_start=0 ramp_time=100u
.include benches/naglad_bench.inc

isig 0 src dc 0

* vdd and vddd ramp from 0 V over 100 us. The reference current at the DAC
* input (a copy of its output cell) is read at the end of the ramp and 200 us
* later, each over its value at the operating point with the supply settled.
.control
save i(vpref) i(vpin0) i(vmeas)
op
let iref_settled_ua = 1e6*i(vpref)
let iout_settled_ua = 1e6*i(vmeas)
echo "iref_settled_ua = $&iref_settled_ua"
echo "iout_settled_ua = $&iout_settled_ua"
* 0.1 us steps follow the reference loop (330 kHz crossover) as it starts. With
* 1 us steps a Newton attempt diverged there at slow and the run stopped.
tran 0.1u 300u 0 0.1u uic
meas tran iref_ramp_end find i(vpref) at=100u
meas tran iref_final find i(vpref) at=300u
meas tran iout_final find i(vmeas) at=300u
let iref_ramp_end_ua = 1e6*iref_ramp_end
let iref_final_ua = 1e6*iref_final
let iout_final_ua = 1e6*iout_final
echo "iref_ramp_end_ua = $&iref_ramp_end_ua"
echo "iref_final_ua = $&iref_final_ua"
echo "iout_final_ua = $&iout_final_ua"
.endc
.end
