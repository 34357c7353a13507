Naglad power-on bench
.include circuits/naglad_por.sp

* supply: up over 2 ms, held, down to 2.0 V
vsupply vdd 0 dc {vdd} pwl(0 0 2m {vdd} 2.4m {vdd} 3.4m 2.0 3.6m 2.0)
vpor vdd vdd_por dc 0
xpor vpf vpu vpk vdd_por 0 naglad_por

* line loads
* Each line is held by a diode-connected PMOS with 400 uA. The sink fades out
* below 0.1 V so that it never drives a line below ground while vdd is low.
xlf vpf vpf vdd vdd sg13_hv_pmos w=20u l=1u as=11p ad=11p ps=41.1u pd=41.1u
bsf vpf 0 i=400u*tanh(max(v(vpf),0)/0.1)
cf vpf vdd 10p
xlu vpu vpu vdd vdd sg13_hv_pmos w=20u l=1u as=11p ad=11p ps=41.1u pd=41.1u
bsu vpu 0 i=400u*tanh(max(v(vpu),0)/0.1)
cu vpu vdd 40p
xlk vpk vpk vdd vdd sg13_hv_pmos w=20u l=1u as=11p ad=11p ps=41.1u pd=41.1u
bsk vpk 0 i=400u*tanh(max(v(vpk),0)/0.1)
ck vpk vdd 40p

* The detector's own current is read through vpor. Every figure is computed
* by naglad.por from the two raw files.
.control
save i(vpor) v(vdd) v(vpf) v(vpu) v(vpk) v(xpor.hold) v(xpor.cref)
op
let bias_ua = 1e6*i(vpor)
echo "bias_ua = $&bias_ua"
write por_op.raw
tran 0.2u 3.6m 0 0.5u
write por.raw
.endc
.end
