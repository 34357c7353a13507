Naglad thd bench
.include circuits/naglad_top.sp
.param boost=0 vdd_start={vdd} ramp_time=1n
.include benches/naglad_bench.inc

isig 0 src dc 0 sin(0 1u 5e6)

* Keep the tone an independent source, set from the operating point below.
* A behavioural source that tracked the I_in0 probe took on the probe's 0.06 %
* ripple and read 0.210 % THD at tt instead of 0.196 %. Holding the probe
* through an RC cured that but cost the fast corner its operating point.
.control
save i(vmeas) i(vpin0) i(vpref)
op
let in0_ua = 8e6*i(vpin0)
let iref_ua = 1e6*i(vpref)
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"

* modulation index 0.5 of this corner's own I_in0
let amp = 0.5*in0_ua*1e-6
alter @isig[sin] = [ 0 $&amp 5e6 ]

* three periods; the scripts read the last two
tran 0.25n 0.6u 0 0.25n
let iout = i(vmeas)
write thd.raw iout
.endc
.end
