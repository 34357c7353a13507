* naglad_out block testbench
.include circuits/naglad_psrc.sp
.include circuits/naglad_nsrc.sp
.include circuits/naglad_out.sp
.option method=gear reltol=1e-4

* The runner sets vdd and code.
.param vcgshift=0.45
.param fpole={8.4e6*(2.5 + code)/2.2845}
.param mdrive={0.5*sqrt(1 + (5e6/fpole)^2)}

* bench values for the control block
btk kelvin 0 v = temper + 273.15
vmd mdrive 0 {mdrive}

* supplies and rails
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}
vload vddl 0 {vdd}
vr0 r0 0 1.2
vcrail vcr 0 1.7
vcgate vcg 0 {1.2 + vcgshift}

* line stand-ins, PTAT
* Each line is filtered with 1 nF so only the block's own noise reaches iout.
bpu vpu 0 i = {31.4e-6*(2.5 + code)/8/300.15}*(temper + 273.15)
xbpu vpu vpu vddb naglad_psrc
cpu vpu vddb 1n
bpf vpf 0 i = {41.25e-6/300.15}*(temper + 273.15)
xbpf vpf vpf vddb naglad_psrc
cpf vpf vddb 1n
bnu vddb vnu i = {31.4e-6*(2.5 + code)/8/300.15}*(temper + 273.15)
xbnu vnu vnu 0 naglad_nsrc
cnu vnu 0 1n
bnf vddb vnf i = {41.25e-6/300.15}*(temper + 273.15)
xbnf vnf vnf 0 naglad_nsrc
cnf vnf 0 1n

* compressor stand-in
* A diode at the input HBT's size carries I_in0 with the tone, and its DC twin
* is subtracted, so its own re*I term reaches x6 as it does in the filter.
bin 0 lin i = {330e-6/300.15}*(temper + 273.15)*(1 + v(mod)*sin(2*pi*5e6*time))
xqi1 lin lin 0 0 npn13G2 Nx=8
xqi2 lin lin 0 0 npn13G2 Nx=8
xqi3 lin lin 0 0 npn13G2 Nx=8
bref 0 lref i = {330e-6/300.15}*(temper + 273.15)
xqj1 lref lref 0 0 npn13G2 Nx=8
xqj2 lref lref 0 0 npn13G2 Nx=8
xqj3 lref lref 0 0 npn13G2 Nx=8

* L6 node and its up-shift diode at Io
* sel = 0 drives x6 with an ideal log of the tone, sel = 1 with the stand-in.
* nf of npn13G2 is 1.018, so a log node moves 1.018 VT per e-fold of its state.
vdx dx 0 0
vmod mod 0 0
vsel sel 0 0
bx6 x6s 0 v = v(r0) + v(dx) + (1 - v(sel))*1.018*8.617333e-5*(temper + 273.15)*ln(1 + v(mod)*sin(2*pi*5e6*time))
+ + v(sel)*(v(lin) - v(lref))
vac x6 x6s dc 0 ac 0
xsh1 u6 vpu vddb naglad_psrc
xsh2 u6 vpu vddb naglad_psrc
xsh3 u6 vpu vddb naglad_psrc
xsh4 u6 vpu vddb naglad_psrc
xsh5 u6 vpu vddb naglad_psrc
xsh6 u6 vpu vddb naglad_psrc
xsh7 u6 vpu vddb naglad_psrc
xsh8 u6 vpu vddb naglad_psrc
xqd1 u6 u6 x6 0 npn13G2 Nx=8
xqd2 u6 u6 x6 0 npn13G2 Nx=8

* load and current sense
vmeas iout load 0
rload vddl load 2k
cload load 0 0.5p
hsense sense 0 vmeas 1

* tap reversal and loop probe
iinj vddb isum 0
vprobe ep_drive ep_sense dc 0 ac 0
iprobe 0 ep_drive dc 0 ac 0

xout x7 u6 isum iout r0 vcr vcg vpu vnu vpf vnf vdd 0 ep_sense ep_drive naglad_out

.control
set num_threads=1

echo "running operating point"
op
let kelvin = v(kelvin)
let mdrive = v(mdrive)
let iout_op = -i(vmeas)
let vdd_bench = v(vdd)
let power_op = (i(vsup) + i(vcrail) + i(vload))*(-v(vdd))
let vce_qs = v(vcr) - v(x7)
let vce_qr = v(xout.ref) - v(xout.eo)
let vce_qx = v(isum) - v(xout.eo)
let vce_qf = v(vcr) - v(ep_sense)
let vce_qrep = v(vcr) - v(xout.replica)
let vce_min = min(min(min(vce_qs, vce_qr), min(vce_qx, vce_qf)), vce_qrep)
let vce_max = max(max(max(vce_qs, vce_qr), max(vce_qx, vce_qf)), vce_qrep)
let iout_ua = 1e6*iout_op
let power_mw = 1e3*power_op
echo "iout_dc_ua = $&iout_ua"
echo "power_mw = $&power_mw"
print v(x7) v(u6) v(xout.eo) v(xout.ref) v(xout.k) v(ep_sense) v(isum) v(xout.cascode_gate) v(xout.replica) v(xout.clamp_gate)
print vce_qs vce_qr vce_qx vce_qf vce_qrep
echo "vce_min_op = $&vce_min"
echo "vce_max_op = $&vce_max"

echo "sweeping x6 - r0"
dc vdx -0.026 0.026 0.013
let iout_dc = -i(vmeas)
let law = iout_dc/iout_dc[2]
let ideal = exp(v(dx)/(1.018*8.617333e-5*(op1.kelvin)))
let err_pct = 100*(law/ideal - 1)
print v(dx) iout_dc err_pct

echo "breaking the EP loop"
alter vprobe ac = 1
ac dec 40 1e5 1e11
let vx1 = v(ep_drive)
let ib1 = vprobe#branch
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 1e5 1e11
let vx2 = v(ep_drive)
let ib2 = vprobe#branch
let tloop = -1/(1 - 1/(2*(ac1.ib1*vx2 - ac1.vx1*ib2) + ac1.vx1 + ib2))
let tmag = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac t_dc find tmag at=1e5
meas ac f_unity when tmag=0
meas ac ph_unity find tph when tmag=0
let pm = 180 + ph_unity
echo "ep_loop_gain_db = $&t_dc"
echo "ep_unity_hz = $&f_unity"
echo "ep_pm_deg = $&pm"
alter iprobe ac = 0

echo "measuring x7 to iout"
alter vac ac = 1
ac dec 40 1e5 1e9
let h = -i(vmeas)/v(x7)
let hdb = db(h) - db(h[0])
meas ac h_100m find hdb at=1e8
meas ac h_200m find hdb at=2e8
meas ac h_500m find hdb at=5e8
meas ac h_1g find hdb at=1e9
meas ac h_peak max hdb
let gm_ratio = mag(h[0])*1.018*8.617333e-5*op1.kelvin/op1.iout_op
echo "x7_to_iout_lowf_over_ideal = $&gm_ratio"

echo "measuring noise at 1 MHz"
noise v(sense) vac lin 1 1e6 1e6 1
let n_ratio = onoise_spectrum^2/(2*1.602177e-19*op1.iout_op)
echo "noise_over_2qiout0 = $&n_ratio"
print all > out_noise_contrib.txt
alter vac ac = 0

* Run the DC sweeps ahead of the transients. A sweep started after a transient
* in the same session came back with the u6 diode off.
echo "reversing isum with the expander at a tenth of I_out0"
let dlow = 1.018*8.617333e-5*op1.kelvin*ln(0.1)
alter vdx dc = $&dlow
op
dc iinj 0 400u 50u
let vce_qx_rev = v(isum) - v(xout.eo)
let vce_qr_rev = v(xout.ref) - v(xout.eo)
print v(x7) v(isum) vce_qx_rev vce_qr_rev i(vmeas)
let vce_rev_max = vecmax(max(vce_qx_rev, vce_qr_rev))
echo "vce_reversal_max = $&vce_rev_max"
alter vdx dc = 0

echo "checking VCE at 3.6 V"
alter vsup dc = 3.6
alter vbench dc = 3.6
alter vload dc = 3.6
op
let vce_36 = max(max(max(v(vcr) - v(x7), v(xout.ref) - v(xout.eo)), max(v(isum) - v(xout.eo), v(vcr) - v(ep_sense))), v(vcr) - v(xout.replica))
let vce_36_min = min(min(min(v(vcr) - v(x7), v(xout.ref) - v(xout.eo)), min(v(isum) - v(xout.eo), v(vcr) - v(ep_sense))), v(vcr) - v(xout.replica))
echo "vce_max_3v6 = $&vce_36"
echo "vce_min_3v6 = $&vce_36_min"
let dlow36 = 1.018*8.617333e-5*op1.kelvin*ln(0.1)
alter vdx dc = $&dlow36
op
dc iinj 0 400u 50u
let vce_rev_36 = vecmax(max(v(isum) - v(xout.eo), v(xout.ref) - v(xout.eo)))
echo "vce_reversal_max_3v6 = $&vce_rev_36"
alter vdx dc = 0
let vdd_restore = op1.vdd_bench
alter vsup dc = $&vdd_restore
alter vbench dc = $&vdd_restore
alter vload dc = $&vdd_restore

echo "running 5 MHz transient"
let mod_pk = op1.mdrive
alter vmod dc = $&mod_pk
tran 0.05n 1.4u 0.6u 0.1n
let vce_max_tran = vecmax(max(max(v(vcr) - v(x7), v(xout.ref) - v(xout.eo)), max(v(isum) - v(xout.eo), v(vcr) - v(ep_sense))))
let vce_min_tran = vecmin(min(min(v(vcr) - v(x7), v(xout.ref) - v(xout.eo)), min(v(isum) - v(xout.eo), v(vcr) - v(ep_sense))))
echo "vce_max_tran = $&vce_max_tran"
echo "vce_min_tran = $&vce_min_tran"
linearize i(vmeas)
let y = -i(vmeas)
let tt = time
let k = 1
let h2sum = 0
let a1 = 0
let a2 = 0
let a3 = 0
while k < 10
  let cs = mean(y*cos(2*pi*5e6*k*tt))
  let sn = mean(y*sin(2*pi*5e6*k*tt))
  let ak = 2*sqrt(cs^2 + sn^2)
  if k = 1
    let a1 = ak
  else
    let h2sum = h2sum + ak^2
  end
  if k = 2
    let a2 = ak
  end
  if k = 3
    let a3 = ak
  end
  let k = k + 1
end
let thd = 100*sqrt(h2sum)/a1
let hd2 = 100*a2/a1
let hd3 = 100*a3/a1
let swing = a1/mean(y)
echo "out_swing = $&swing"
echo "thd_ideal_drive_pct = $&thd"
echo "hd2_ideal_drive_pct = $&hd2"
echo "hd3_ideal_drive_pct = $&hd3"

alter vsel dc = 1
tran 0.05n 1.4u 0.6u 0.1n
linearize i(vmeas)
let y = -i(vmeas)
let tt = time
let k = 1
let h2sum = 0
while k < 10
  let cs = mean(y*cos(2*pi*5e6*k*tt))
  let sn = mean(y*sin(2*pi*5e6*k*tt))
  let ak = 2*sqrt(cs^2 + sn^2)
  if k = 1
    let a1 = ak
  else
    let h2sum = h2sum + ak^2
  end
  if k = 2
    let a2 = ak
  end
  if k = 3
    let a3 = ak
  end
  let k = k + 1
end
let thd = 100*sqrt(h2sum)/a1
let hd2 = 100*a2/a1
let hd3 = 100*a3/a1
echo "thd_standin_drive_pct = $&thd"
echo "hd2_standin_drive_pct = $&hd2"
echo "hd3_standin_drive_pct = $&hd3"
alter vsel dc = 0
alter vmod dc = 0

.endc
.end
