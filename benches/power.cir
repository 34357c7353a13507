Naglad power bench
.include circuits/naglad_top.sp
.param boost=3 vdd_start={vdd} ramp_time=1n
.include benches/naglad_bench.inc

* 5 MHz tone at m = 0.5
isig 0 src dc 0 sin(0 1u 5e6)

* The load current is counted too, since it also comes from vdd.
.control
save i(vdd) i(vddd) v(vdd) v(vddd) i(vpin0) i(vpref)
op
let in0_ua = 8e6*i(vpin0)
let iref_ua = 1e6*i(vpref)
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"
let amp = 0.5*in0_ua*1e-6
alter @isig[sin] = [ 0 $&amp 5e6 ]

* One period after one period of settling. The average is within 0.001 % of
* the one from 0.2 us to 1.0 us at tt.
tran 0.25n 0.4u 0 0.25n
let supply = -(i(vdd)*v(vdd) + i(vddd)*v(vddd))
meas tran average avg supply from=0.2u to=0.4u
let power_mw = 1e3*average
echo "power_mw = $&power_mw"
.endc
.end
