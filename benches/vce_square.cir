Naglad vce square bench at boost code 0
.include circuits/naglad_top.sp
.param boost=0 vdd_start={vdd} ramp_time=1n sq_peak=0
.include benches/naglad_bench.inc

* The vce bench's square wave (5 MHz, 1 ns edges, from zero) at the run's own
* cutoff code and boost code 0, where the boost tap carries only its trickle.
isq 0 src dc 0 pwl(0 0 1n {sq_peak} 100n {sq_peak} 101n {-sq_peak} 200n {-sq_peak} 201n {sq_peak}
+ 300n {sq_peak} 301n {-sq_peak} 400n {-sq_peak} 401n {sq_peak} 500n {sq_peak} 501n {-sq_peak} 600n {-sq_peak})

* Only the bias probes and every HBT's collector and emitter are saved (a
* generated list): with every vector a run's raw file held 400 MB.
.save i(vpin0) i(vpref)
.include benches/vce_square_saves.inc

.control
op
let in0_ua = 8e6*i(vpin0)
let iref_ua = 1e6*i(vpref)
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"
* peak of 0.9 I_in0 from this operating point, which is also the
* transient's starting point; kept in a variable, which outlives the plot
let peak = 0.9*in0_ua*1e-6
set square_peak = $&peak
alterparam sq_peak = $square_peak
reset
* one period after 0.2 us, as the vce bench saves it
tran 0.25n 0.4u 0.2u 0.25n
write vce_square.raw all
.endc
.end
