naglad_logcomp operating point, input transfer, input loop, THD and noise

* The corner header goes after the title line and sets vdd and bias_scale. bias_scale
* is the stand-in lines' current over its 27 C typical value (PTAT over the rppd corner).

.include circuits/naglad_psrc.sp
.include circuits/naglad_nsrc.sp
.include circuits/naglad_logcomp.sp

.param code=8
.param iunit={bias_scale*31.4u*(2.5+code)/8} ifix={bias_scale*41.25u}
.param ipeak={bias_scale*165u}

* supplies and rails
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vr0 r0 0 1.2
vcr vcr 0 1.7
vset vset 0 1.7

* stand-in bias lines
* The real lines are filtered below 200 kHz, so each gate is bypassed to keep the
* stand-in diodes' noise out of the noise run.
ipu vpu 0 {iunit}
xpu vpu vpu vdd naglad_psrc
cpu vpu vdd 1u
inu vdd vnu {iunit}
xnu vnu vnu 0 naglad_nsrc
cnu vnu 0 1u
ipf vpf 0 {ifix}
xpf vpf vpf vdd naglad_psrc
cpf vpf vdd 1u
inf vdd vnf {ifix}
xnf vnf vnf 0 naglad_nsrc
cnf vnf 0 1u

* ladder node held at r0, its current is the output
vx1 x1 0 1.2
hx1 nout 0 vx1 1

* AC-coupled Norton source
isig 0 nsig dc 0 ac 0 sin(0 {ipeak} 5meg)
rsig nsig 0 20k noisy=0
csig nsig 0 0.3p
ccouple nsig nin 1u
vmeas nin iin 0

* input loop break
vbreak in_sense in_drive 0 ac 0
ibreak 0 in_drive 0 ac 0

xdut iin in_sense in_drive x1 r0 vcr vset vpu vnu vpf vnf vddb 0 naglad_logcomp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach code 0 8 15
  alterparam code=$code
  reset

  * operating point
  echo "running operating point at code $code"
  op
  let ij_ua = i(vx1)*1e6
  let ij_ideal_ua = 2*@ipu[dc]*8*1e6
  let ij_err_pct = 100*(ij_ua/ij_ideal_ua - 1)
  let idd_ma = -i(vddb)*1e3
  let icr_ma = -i(vcr)*1e3
  let p_mw = idd_ma*v(vddb)
  let ir0_ua = i(vr0)*1e6
  echo "code $code: ij_ua = $&ij_ua ideal $&ij_ideal_ua error_pct $&ij_err_pct"
  echo "code $code: idd_ma = $&idd_ma power_mw = $&p_mw icr_ma = $&icr_ma ir0_ua = $&ir0_ua"
  print v(iin) v(xdut.b) v(xdut.ve) v(xdut.u) v(xdut.k) v(xdut.g2) v(xdut.z)
  let vce = vector(9)
  let vce[0] = v(iin) - v(xdut.ve)
  let vce[1] = v(vcr) - v(x1)
  let vce[2] = v(xdut.u) - v(r0)
  let vce[3] = v(xdut.k) - v(xdut.ve)
  let vce[4] = v(vcr) - v(xdut.g1)
  let vce[5] = v(xdut.ve)
  let vce[6] = v(vcr) - v(xdut.tail)
  let vce[7] = v(xdut.a) - v(xdut.tail)
  let vce[8] = v(xdut.y) - v(r0)
  echo "vce order: qin qj qd qr qf qs qa1 qa2 qz"
  print vce
  let vce_max = vecmax(vce)
  let vce_min = vecmin(vce)
  echo "code $code: vce_max_v = $&vce_max vce_min_v = $&vce_min"

  * input transfer and input resistance
  echo "running input transfer at code $code"
  alter isig ac = 1
  ac dec 100 10k 2g
  let hin = i(vx1)/i(vmeas)
  let hlf = abs(hin[0])/(2*@ipu[dc]*8/(8*@ipf[dc]))
  let hn = hin/hin[0]
  let h_db = db(hn)
  let h_deg = 180/pi*cph(hn)
  let zin_ohm = abs(v(iin)/i(vmeas))
  meas ac h_max_db max h_db from=1e5 to=4.4e8
  meas ac h_min_db min h_db from=1e5 to=4.4e8
  meas ac h_db_440 find h_db at=4.4e8
  meas ac h_deg_440 find h_deg at=4.4e8
  meas ac h_db_1g find h_db at=1e9
  meas ac zin_1meg_ohm find zin_ohm at=1e6
  meas ac zin_20meg_ohm find zin_ohm at=2e7
  echo "code $code: h_lf_over_ideal = $&hlf"
  wrdata logcomp_h_code{$code}.txt h_db h_deg zin_ohm
  alter isig ac = 0

  * input loop gain, voltage then current injection (Middlebrook)
  echo "running input loop gain at code $code"
  alter vbreak ac = 1
  ac dec 50 10k 20g
  let tv = -v(in_drive)/v(in_sense)
  set vplot = $curplot
  alter vbreak ac = 0
  alter ibreak ac = 1
  ac dec 50 10k 20g
  let ti = (1 + i(vbreak))/(-i(vbreak))
  let tvi = {$vplot}.tv
  let tloop = (tvi*ti - 1)/(tvi + ti + 2)
  let tmag = abs(tloop)
  let tph = 180/pi*cph(tloop)
  let in_loop_dc_db = db(tmag[0])
  meas ac in_fcross_hz when tmag=1 fall=1
  meas ac in_phase_deg find tph at=in_fcross_hz
  let in_pm_deg = 180 + in_phase_deg
  echo "code $code: in_loop_dc_db = $&in_loop_dc_db in_pm_deg = $&in_pm_deg"
  wrdata logcomp_loop_code{$code}.txt tmag tph
  alter ibreak ac = 0
end

* noise of the injected current at code 8
alterparam code=8
reset
echo "running noise at code 8"
op
let io = i(vx1)/2
set io_val = "$&io"
alter isig ac = 1
noise v(nout) isig lin 1000 1meg 1g
setplot previous
let noise_over_2qio = onoise_spectrum^2/(2*1.602177e-19*$io_val)
let n_1meg = noise_over_2qio[0]
let n_50meg = noise_over_2qio[49]
echo "code 8: noise_1meg_over_2qio = $&n_1meg noise_50meg_over_2qio = $&n_50meg"
wrdata logcomp_noise_code8.txt noise_over_2qio
alter isig ac = 0

* THD of the injected current, 5 MHz at m = 0.5, code 8
* the window holds four whole periods, so a plain correlation at each harmonic needs no window
echo "running THD transient at code 8"
tran 0.2n 1.2u 0.4u
linearize i(vx1)
let n = length(time) - 1
let ij = i(vx1)[0,n-1]
let tt = time[0,n-1]
let a1 = 2*mean(ij*cos(2*pi*5e6*tt))
let b1 = 2*mean(ij*sin(2*pi*5e6*tt))
let h1 = sqrt(a1^2 + b1^2)
let hsum = 0
foreach k 2 3 4 5 6 7
  let ak = 2*mean(ij*cos(2*pi*$k*5e6*tt))
  let bk = 2*mean(ij*sin(2*pi*$k*5e6*tt))
  let hk = sqrt(ak^2 + bk^2)
  let hsum = hsum + hk^2
  let hk_pct = 100*hk/h1
  echo "code 8: hd{$k}_pct = $&hk_pct"
end
let thd_pct = 100*sqrt(hsum)/h1
let m_out = h1/mean(ij)
echo "code 8: thd_pct = $&thd_pct modulation_out = $&m_out"
.endc

.end
