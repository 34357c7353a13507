Naglad startup bench
.include circuits/naglad_top.sp
* the startup row names no code: mid code
.param code=8 boost=0 vdd_start=0 ramp_time=100u
.include benches/naglad_bench.inc

isig 0 src dc 0

* PTAT voltage of the reference core over VT ln 8, its design value
bptat ptat 0 v = (v(xdut.xcore.xref.a) - v(xdut.xcore.xref.e8))
+ / (8.617333e-5*(temper + 273.15)*ln(8))

* Settle the operating point at full supply first, for the reference current
* (Io at the DAC input, read from a copy of its output cell) and the output.
* Then ramp vdd and vddd from 0 V over 100 us and read both again.
.control
save i(vpref) i(vpin0) i(vmeas) v(ptat)
op
let iref_ua = 1e6*i(vpref)
let in0_ua = 8e6*i(vpin0)
let iout_settled_ua = 1e6*i(vmeas)
let ptat_settled = v(ptat)
echo "iref_ua = $&iref_ua"
echo "in0_ua = $&in0_ua"
echo "iout_settled_ua = $&iout_settled_ua"
echo "ptat_settled = $&ptat_settled"

* Follow the reference loop (330 kHz crossover) with 0.1 us steps, and run
* 100 us past the ramp: at slow, -40 C the power-on releases the code lines
* about 75 us after the supply passes 2.6 V, near 87 us.
tran 0.1u 200u 0 0.1u uic
meas tran ptat_at_end find v(ptat) at=100u
meas tran iref_ramp_end find i(vpref) at=100u
meas tran in0_final find i(vpin0) at=200u
meas tran iout_final find i(vmeas) at=200u
let iref_ramp_end_ua = 1e6*iref_ramp_end
let in0_final_ua = 8e6*in0_final
let iout_final_ua = 1e6*iout_final
let ptat_ramp_end = ptat_at_end
echo "ptat_ramp_end = $&ptat_ramp_end"
echo "iref_ramp_end_ua = $&iref_ramp_end_ua"
echo "in0_final_ua = $&in0_final_ua"
echo "iout_final_ua = $&iout_final_ua"
.endc
.end
