Naglad E-cell and tap loop bench
.include circuits/naglad_top.sp
.param code=8 boost=3
.param e_v=0 e_i=0 t_v=0 t_i=0
.include benches/naglad_parts.inc

* supplies and code pins as in every bench
vdd vdd 0 dc {vdd}
vddd vddd 0 dc {vddd}
xcodes fc0 fc1 fc2 fc3 b0 b1 0 naglad_codes code={code} boost={boost} level={vddd}

* bias chain of the filter
xref vdd 0 idac ifix ilvl ref_loop ref_loop naglad_ref
xdac vdd 0 vddd fc0 fc1 fc2 fc3 b0 b1 idac vpu vpk naglad_dac
xbias vdd 0 vpu vpk ifix ilvl vnu vnr vpf vnf r0 vcr vcg vset vrc vfc vcl vcz naglad_bias
xpor vpf vpu vpk vdd 0 naglad_por

* One E cell and the tap, each with its log-node bases on r0, where every log
* node sits at DC. The tap's summing collectors return to vdd through a
* cascode on vfc, as the output cascode holds isum in the filter.
xe r0 r0 vcl vrc vpu vnf vdd 0 e_a e_b naglad_e_cell
xt r0 r0 r0 r0 vrc vpk vpf vnf tsum vdd 0 t_a t_b naglad_tap_cell
xmt vdd vfc tsum 0 sg13_hv_nmos w=40u l=0.45u ng=2 as=11p ad=11p ps=42u pd=42u

* Each loop is closed again through a 0 V probe from its driving side a to its
* driven side b. One run injects 1 V in series (b = a + 1), the other 1 A into b.
ve e_b e_a dc 0 ac {e_v}
ie 0 e_b dc 0 ac {e_i}
vt t_b t_a dc 0 ac {t_v}
it 0 t_b dc 0 ac {t_i}

* bias probes: I_in0/8 on the fixed line and the reference current
xpin0 pin0 vpf vdd naglad_psrc
vpin0 pin0 0 1.6
xpref pref xref.vpo xref.vc vdd naglad_ref_pcell
vpref pref 0 0.9

.control
save i(vpin0) i(vpref) v(e_a) v(e_b) i(ve) v(t_a) v(t_b) i(vt) v(xe.c) v(xe.d) v(xt.ct) v(xt.et)
op
let in0_ua = 8e6*i(vpin0)
let iref_ua = 1e6*i(vpref)
let e_vce = v(xe.c) - v(xe.d)
let t_vce = v(xt.ct) - v(xt.et)
echo "in0_ua = $&in0_ua"
echo "iref_ua = $&iref_ua"
echo "e_ref_vce_v = $&e_vce"
echo "tap_ref_vce_v = $&t_vce"

* E-cell loop
alterparam e_v=1
reset
ac dec 50 1e5 1e11
let va = v(e_a)
let vb = v(e_b)
write loop_ecell_v.raw va vb
alterparam e_v=0
alterparam e_i=1
reset
ac dec 50 1e5 1e11
let ib = i(ve)
write loop_ecell_i.raw ib
alterparam e_i=0

* tap loop
alterparam t_v=1
reset
ac dec 50 1e5 1e11
let va = v(t_a)
let vb = v(t_b)
write loop_tap_v.raw va vb
alterparam t_v=0
alterparam t_i=1
reset
ac dec 50 1e5 1e11
let ib = i(vt)
write loop_tap_i.raw ib
.endc
.end
