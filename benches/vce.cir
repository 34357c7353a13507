Naglad vce bench
.include circuits/naglad_top.sp
.param run_code=0 boost=0 vdd_start={vdd} ramp_time=1n sq_peak=0
.param code={run_code}
.include benches/naglad_bench.inc

* square wave and tone, each at zero until its run
* The square wave starts from zero, because the source is AC coupled and the
* operating point takes its value at time zero.
isq 0 src dc 0 pwl(0 0 1n {sq_peak} 100n {sq_peak} 101n {-sq_peak} 200n {-sq_peak} 201n {sq_peak}
+ 300n {sq_peak} 301n {-sq_peak} 400n {-sq_peak} 401n {sq_peak} 500n {sq_peak} 501n {-sq_peak} 600n {-sq_peak})
itone 0 src dc 0 sin(0 0 5e6)

.control
save all

* DC at codes 0 and 15, boost 0 and 3
op
let in0_ua = 8e6*i(vpin0)
let iref_ua = 1e6*i(vpref)
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"
write vce_code0_boost0.raw all
alterparam boost=3
reset
op
let in0_ua = 8e6*i(vpin0)
let iref_ua = 1e6*i(vpref)
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"
write vce_code0_boost3.raw all
* keep the square wave's peak in a variable, which outlives this plot
let peak = 0.9*in0_ua*1e-6
set square_peak = $&peak
alterparam run_code=15
reset
op
write vce_code15_boost3.raw all
alterparam boost=0
reset
op
write vce_code15_boost0.raw all

* code 0, boost 3, square wave of +-0.9 I_in0 at 5 MHz with 1 ns edges
* I_in0 is the one of the code 0, boost 3 operating point above, which is
* also this transient's starting point. Each transient saves one period
* after 0.2 us; at tt the largest VCE of 0.2 us to 0.6 us falls in it.
alterparam run_code=0
alterparam boost=3
alterparam sq_peak = $square_peak
reset
tran 0.25n 0.4u 0.2u 0.25n
write vce_code0_square.raw all

* code 8, boost 3, 5 MHz tone at m = 0.5
alterparam run_code=8
alterparam sq_peak = 0
reset
op
let in0_ua = 8e6*i(vpin0)
let iref_ua = 1e6*i(vpref)
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"
let amp = 0.5*in0_ua*1e-6
alter @itone[sin] = [ 0 $&amp 5e6 ]
tran 0.25n 0.4u 0.2u 0.25n
write vce_code8_tone.raw all
.endc
.end
