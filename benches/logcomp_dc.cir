naglad_logcomp transfer, input resistance, input loop and THD

.include ../circuits/naglad_psrc.sp
.include ../circuits/naglad_nsrc.sp
.include ../circuits/naglad_logcomp.sp

.param vdd=3.3
.option method=gear reltol=1e-4

* supplies and rails
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vr0 r0 0 1.2
vcr vcr 0 1.7

* line bias
ipu vpu 0 dc 41.25u
xpu vpu vpu vdd naglad_psrc
inu vdd vnu dc 41.25u
xnu vnu vnu 0 naglad_nsrc
ipf vpf 0 dc 41.25u
xpf vpf vpf vdd naglad_psrc
inf vdd vnf dc 41.25u
xnf vnf vnf 0 naglad_nsrc

* ladder node held at r0, its current is I_j
vx1 x1 0 1.2

* input source, AC-coupled Norton
isig 0 nsig dc 0 sin(0 82.5u 5meg)
rsig nsig 0 20k
csig nsig 0 0.3p
ccouple nsig nin 1u
idc 0 nin dc 0
iac 0 nin dc 0 ac 0
vmeas nin iin dc 0

* input loop break
vz isense iin dc 0 ac 0
iz 0 iin dc 0 ac 0

xdut iin isense x1 r0 vcr vpu vnu vpf vnf vddb 0 naglad_logcomp

.control
set filetype=binary
save v(iin) v(isense) i(vx1) i(vmeas) i(vz) i(vddb) i(vr0) v(xdut.ve) v(xdut.b) v(xdut.u) v(xdut.k) v(xdut.tail) v(xdut.gate)

* operating point at code 8
echo "running operating point at code 8"
op
let idd_ma = -i(vddb)*1e3
let ij_ua = i(vx1)*1e6
let ir0_ua = i(vr0)*1e6
echo "idd_ma = $&idd_ma"
echo "ij_ua = $&ij_ua"
echo "ir0_ua = $&ir0_ua"
print v(iin) v(xdut.b) v(xdut.ve) v(xdut.u) v(xdut.k) v(xdut.gate) v(xdut.tail)
let vce_qin = v(iin) - v(xdut.ve)
let vce_qj = 1.7 - 1.2
let vce_qd = v(xdut.u) - 1.2
let vce_qr = v(xdut.k) - v(xdut.ve)
let vce_qf = 1.7 - v(xdut.gate)
let vce_qa1 = 1.7 - v(xdut.tail)
let vce_qa2 = v(xdut.b) - v(xdut.tail)
print vce_qin vce_qj vce_qd vce_qr vce_qf vce_qa1 vce_qa2

* sweep i_in at codes 0, 8 and 15
foreach code 0 8 15
  if $code = 0
    set io = 39.25e-6
  end
  if $code = 8
    set io = 165e-6
  end
  if $code = 15
    set io = 275e-6
  end
  let iq = $io/4
  alter ipu dc = $&iq
  alter inu dc = $&iq
  echo "running DC sweep at code $code"
  dc idc -82.5u 82.5u 8.25u
  let x = (vector(21)*8.25e-6 - 82.5e-6)/165e-6
  let ratio = i(vx1)/(2*$io)
  let err_pct = 100*(ratio - (1 + x))/(1 + x)
  print x ratio err_pct
  let worst = vecmax(abs(err_pct))
  let lo = ratio[0]
  let mid = ratio[10]
  let hi = ratio[20]
  echo "ratio_lo_code$code = $&lo"
  echo "ratio_mid_code$code = $&mid"
  echo "ratio_hi_code$code = $&hi"
  echo "ratio_err_pct_code$code = $&worst"
end

* back to code 8
alter ipu dc = 41.25u
alter inu dc = 41.25u

* input resistance
echo "running input resistance"
alter iac ac = 1
ac lin 1 1meg 1meg
let zin_1meg_ohm = mag(v(iin)/i(vmeas))
echo "zin_1meg_ohm = $&zin_1meg_ohm"
ac lin 1 20meg 20meg
let zin_20meg_ohm = mag(v(iin)/i(vmeas))
echo "zin_20meg_ohm = $&zin_20meg_ohm"
alter iac ac = 0

* loop gain, voltage then current injection
* vz and iz combine as in Tian's method, so the gain is right although the amplifier input is not ideal
echo "running input loop gain"
alter vz ac = 1
ac dec 40 10k 20g
let tv = -v(iin)/v(isense)
set vplot = $curplot
alter vz ac = 0
alter iz ac = 1
ac dec 40 10k 20g
let ti = (1 + i(vz))/(-i(vz))
let tvi = {$vplot}.tv
let tloop = (tvi*ti - 1)/(tvi + ti + 2)
let tmag = mag(tloop)
let tph = 180/pi*cph(tloop)
meas ac in_fcross_hz when tmag=1 fall=1
meas ac in_phase_deg find tph at=in_fcross_hz
let in_pm_deg = 180 + in_phase_deg
let in_loop_dc = tmag[0]
echo "in_loop_dc = $&in_loop_dc"
echo "in_pm_deg = $&in_pm_deg"
alter iz ac = 0

* THD of I_j, 5 MHz tone of 82.5 uA peak
* the window holds four whole periods, so a plain correlation at each harmonic needs no FFT window
echo "running THD transient"
tran 0.25n 1.2u 0.4u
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
  let hsum = hsum + ak^2 + bk^2
end
let thd_pct = 100*sqrt(hsum)/h1
let ij_fund_ua = h1*1e6
echo "ij_fund_ua = $&ij_fund_ua"
echo "thd_pct = $&thd_pct"
.endc

.end
