* naglad_out dc bench
.include circuits/naglad_psrc.sp
.include circuits/naglad_nsrc.sp
.include circuits/naglad_out.sp
.option method=gear reltol=1e-4
.param iunit=41.25u
* nf of npn13G2 is 1.018, so a log node moves 1.018 VT per e-fold of its state
.param nvt=0.02633

* supplies and rails
vsup vdd 0 {vdd}
vbench vddb 0 {vdd}
vr0 r0 0 1.2
vcrail vcr 0 1.7

* line bias
xbpu vpu vpu vddb naglad_psrc
ipu vpu 0 {iunit}
xbpf vpf vpf vddb naglad_psrc
ipf vpf 0 {iunit}
xbnu vnu vnu 0 naglad_nsrc
inu vddb vnu {iunit}
xbnf vnf vnf 0 naglad_nsrc
inf vddb vnf {iunit}

* L6 level shift
vdx dx 0 0
vmod mod 0 0
bx6 x6 0 v = v(r0) + v(dx) + nvt*ln(1 + v(mod)*sin(2*pi*5e6*time))
xsh u6 vpu vddb naglad_psrc
xqd u6 u6 x6 0 npn13G2 Nx=1

* load
vmeas iout load 0
rload vddb load 2k
cload load 0 0.5p

* reversal injection and loop probe
iinj vddb isum 0
vprobe ep_drive ep_sense dc 0 ac 0
iprobe 0 ep_drive dc 0 ac 0

xout x7 u6 isum iout r0 vcr vpu vnu vpf vnf vdd 0 ep_sense ep_drive naglad_out
.control
save v(dx) v(x7) v(isum) v(ep_sense) v(xout.eo) v(vcr) v(u6) v(x6) i(vmeas) i(vsup) i(vcrail) v(xout.cascode_gate) v(xout.clamp_ref) v(xout.clamp_gate) vprobe#branch v(ep_drive)

echo "running operating point"
op
let iout_op = -i(vmeas)
let isup_op = -i(vsup)
let icr_op = -i(vcrail)
let vce_qs = v(vcr) - v(x7)
let vce_qr = v(ep_sense) - v(xout.eo)
let vce_qx = v(isum) - v(xout.eo)
let vce_qd = v(u6) - v(x6)
echo "iout_dc_ua = $&iout_op"
print v(x7) v(isum) v(ep_sense) v(xout.eo) v(xout.cascode_gate) v(xout.clamp_ref) v(xout.clamp_gate)
print vce_qs vce_qr vce_qx vce_qd isup_op icr_op

echo "sweeping x6 - r0"
dc vdx -0.02 0.012 0.004
let iout_dc = -i(vmeas)
let ideal = 165e-6*exp(v(dx)/0.02633)
let err_pct = 100*(iout_dc/ideal - 1)
print v(dx) iout_dc ideal err_pct

echo "breaking the EP loop"
alter vprobe ac = 1
ac dec 20 1e5 1e11
let vx1 = v(ep_drive)
let ib1 = vprobe#branch
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1e5 1e11
let vx2 = v(ep_drive)
let ib2 = vprobe#branch
let tloop = -1/(1 - 1/(2*(ac1.ib1*vx2 - ac1.vx1*ib2) + ac1.vx1 + ib2))
let tmag = db(tloop)
let tph = 180/pi*cph(tloop)
meas ac f_unity when tmag=0
meas ac ph_unity find tph when tmag=0
meas ac t_dc find tmag at=1e5
let pm = 180 + ph_unity
echo "ep_loop_gain_db = $&t_dc"
echo "ep_unity_hz = $&f_unity"
echo "ep_pm_deg = $&pm"
alter iprobe ac = 0

echo "running 5 MHz transient"
alter vmod dc = 0.504
tran 0.25n 1.2u 0.4u 0.25n
let vce_qs_max = vecmax(v(vcr) - v(x7))
let vce_qr_max = vecmax(v(ep_sense) - v(xout.eo))
let vce_qx_max = vecmax(v(isum) - v(xout.eo))
let vce_qx_min = vecmin(v(isum) - v(xout.eo))
let isup_avg = -mean(i(vsup))
echo "vce_qs_max_tran = $&vce_qs_max"
echo "vce_qr_max_tran = $&vce_qr_max"
echo "vce_qx_max_tran = $&vce_qx_max"
echo "vce_qx_min_tran = $&vce_qx_min"
echo "supply_tran_ua = $&isup_avg"
linearize i(vmeas)
let ilin = -i(vmeas)
let npts = length(ilin) - 1
let y = ilin[0,npts-1]
let tt = time[0,npts-1]
let k = 1
let h2sum = 0
let a1 = 0
while k < 10
  let cs = mean(y*cos(2*pi*5e6*k*tt))
  let sn = mean(y*sin(2*pi*5e6*k*tt))
  let ak = 2*sqrt(cs^2 + sn^2)
  if k = 1
    let a1 = ak
  else
    let h2sum = h2sum + ak^2
  end
  let k = k + 1
end
let thd = 100*sqrt(h2sum)/a1
let idc = mean(y)
let swing = a1/idc
echo "out_swing = $&swing"
echo "thd_pct = $&thd"
alter vmod dc = 0

echo "reversing isum by 50 uA"
let irev = op1.iout_op + 50e-6
alter iinj dc = $&irev
op
let isum_rev = v(isum)
echo "isum_reversal_v = $&isum_rev"
alter iinj dc = 0

echo "checking VCE at 3.6 V"
alter vsup dc = 3.6
alter vbench dc = 3.6
op
let vce_max = max(max(v(vcr) - v(x7), v(ep_sense) - v(xout.eo)), v(isum) - v(xout.eo))
echo "vce_max_3v6 = $&vce_max"
.endc
.end
