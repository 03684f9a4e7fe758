* ---------------------------------------------------------------------------
* refbuf.sp : reference buffer loop gain in place
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/escdrv_bias.sp
.include ../circuits/escdrv_dac_array.sp
.include ../circuits/escdrv_dac.sp
.include ../circuits/escdrv_gmdrv.sp
.include ../circuits/escdrv_pinwell.sp
.include ../circuits/escdrv_refbuf.sp
.include ../circuits/escdrv_rect.sp
.include ../circuits/escdrv_wcmp.sp
.include escdrv_tank.sp
.param vdd=1.8
.csparam vlevel={vdd}

VDD vdd 0 {vdd}
IREF vdd iref 1u
RREF vdd iref 100Meg
REN vdd en 1k
VWREF wref_src 0 0.3
RWREF wref_src wref 10k
RT0 0 t0 1k
RT1 0 t1 1k
RT2 0 t2 1k
RT3 0 t3 1k
RT4 vdd t4 1k

* ---------------------------------------------------------------------------
* Code
* ---------------------------------------------------------------------------
* Starts at code 51 (Q 100 lock); the loop below also sets code 119 (Q 5).
VD0 d0s 0 {vdd}
VD1 d1s 0 0
VD2 d2s 0 0
VE0 e0s 0 {vdd}
VE1 e1s 0 {vdd}
VE2 e2s 0 0
VE3 e3s 0 0
VF0 f0s 0 0
VF1 f1s 0 {vdd}
VF2 f2s 0 {vdd}
VF3 f3s 0 0
VF4 f4s 0 0
VF5 f5s 0 0
VF6 f6s 0 0
RD0 d0s d0 1k
RD1 d1s d1 1k
RD2 d2s d2 1k
RE0 e0s e0 1k
RE1 e1s e1 1k
RE2 e2s e2 1k
RE3 e3s e3 1k
RF0 f0s f0 1k
RF1 f1s f1 1k
RF2 f2s f2 1k
RF3 f3s f3 1k
RF4 f4s f4 1k
RF5 f5s f5 1k
RF6 f6s f6 1k

* ---------------------------------------------------------------------------
* Core with the buffer loop broken at VFB
* ---------------------------------------------------------------------------
XBIAS vdd 0 iref ib_dac ib_ref ib_rect ib_wcmp escdrv_bias
XDAC vdd 0 en d0 d1 d2 e0 e1 e2 e3 f0 f1 f2 f3 f4 f5 f6 ib_dac ita itb escdrv_dac
XPW1 vdd 0 en lc1 nwh1 pwl1 pon1 ponb1 escdrv_pinwell
XPW2 vdd 0 en lc2 nwh2 pwl2 pon2 ponb2 escdrv_pinwell
XGMA vdd 0 en lc1 vmid lc2 ita e0 e1 e2 e3 nwh2 pwl2 pon2 ponb2 escdrv_gmdrv
XGMB vdd 0 en lc2 vmid lc1 itb e0 e1 e2 e3 nwh1 pwl1 pon1 ponb1 escdrv_gmdrv
XREF vdd 0 ib_ref vmid vfb escdrv_refbuf
XRECT vdd 0 en ib_rect lc1 lc2 vdet vref nwh1 pwl1 pon1 ponb1 nwh2 pwl2 pon2 ponb2 vmid escdrv_rect
XWCMP vdd 0 en ib_wcmp wref t0 t1 t2 t3 t4 vdet vref cmp_hi cmp_lo escdrv_wcmp
CwLC1 lc1 0 300f
CwLC2 lc2 0 300f
CwVMID vmid 0 500f
XTANK lc1 lc2 escdrv_tank q=100

* DC closed through the inductor, AC driven through the capacitor
LBREAK vmid vfb 1k
CBREAK vfb inject 1
VINJECT inject 0 dc 0 ac 1

.control
set num_threads=1
set vs = "$&vlevel"

* first code
ac dec 40 1k 1g
let loop = -v(vmid) / v(vfb)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
let margin = -1000
let k = 1
while k < length(gain)
  if gain[k-1] >= 0 and gain[k] < 0
    let frac = gain[k-1] / (gain[k-1] - gain[k])
    let margin = 180 + phase[k-1] + frac * (phase[k] - phase[k-1])
  end
  let k = k + 1
end
set first = "$&margin"

* second code
alter VD1 dc = $vs
alter VD2 dc = $vs
alter VE2 dc = $vs
alter VE3 dc = $vs
alter VF1 dc = 0
alter VF2 dc = 0
alter VF3 dc = $vs
alter VF4 dc = $vs
alter VF5 dc = $vs
ac dec 40 1k 1g
let loop = -v(vmid) / v(vfb)
let gain = db(loop)
let phase = 180 / pi * cph(loop)
let margin = -1000
let k = 1
while k < length(gain)
  if gain[k-1] >= 0 and gain[k] < 0
    let frac = gain[k-1] / (gain[k-1] - gain[k])
    let margin = 180 + phase[k-1] + frac * (phase[k] - phase[k-1])
  end
  let k = k + 1
end
let worst = $first
if margin < worst
  let worst = margin
end
echo "pm_deg_first = $first"
echo "pm_deg_second = $&margin"
echo "pm_deg = $&worst"
.endc
.end
