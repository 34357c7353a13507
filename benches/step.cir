Naglad step bench
.include circuits/naglad_top.sp
.param boost=0 vdd_start={vdd} ramp_time=1n
.include benches/naglad_bench.inc

* 80 uA step, a quarter of I_in0, 1 ns edge
isig 0 src dc 0 pwl(0 0 10n 0 11n 80u)

.control
save i(vmeas) @n.xpin0.xm.nsg13_hv_pmos[ids] @n.xpref.xm.nsg13_hv_pmos[ids]

* write the output alone, the step script measures it
tran 0.1n 170n
let iout = i(vmeas)
write step.raw iout

* bias probes at the transient's first point, its operating point
let in0 = @n.xpin0.xm.nsg13_hv_pmos[ids]
let ref = @n.xpref.xm.nsg13_hv_pmos[ids]
let in0_ua = 8e6*in0[0]
let iref_ua = 1e6*ref[0]
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"
.endc
.end
