det_char : amplitude detector and window comparator characterisation
* ---------------------------------------------------------------------------
* det_char.sp : detector gain, ripple and window thresholds
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/escdrv_rect.sp
.include ../circuits/escdrv_pinwell.sp
.include ../circuits/escdrv_wcmp.sp
.param vdd=1.8

* ---------------------------------------------------------------------------
* Supplies and bias
* ---------------------------------------------------------------------------
VDD   vdd   0    {vdd}
IBR   vdd   ibr  2u
RBR   ibr   0    100meg
IBW   vdd   ibw  2u
RBW   ibw   0    100meg
VW    vws   0    0.3
RW    vws   vwref 10k

* ---------------------------------------------------------------------------
* Tank stand-in
* ---------------------------------------------------------------------------
* ENV is the peak swing of each pin: 1.2 Vpp differential up to 13 us, a dip
* to 1.05 Vpp at 16 us, then a ramp of 10 mVpp/us to 1.5 Vpp at 61 us, far
* enough for an untrimmed window at the crossed corners.
EMID  mids  0    vdd 0 0.5
RMID  mids  vmid 1k
VENV  env   0    PWL(0 0.3 13u 0.3 16u 0.2625 61u 0.375)
BLC1  lc1s  0    V = v(mids) + v(env)*sin(2*pi*4e6*time)
BLC2  lc2s  0    V = v(mids) - v(env)*sin(2*pi*4e6*time)
RLC1  lc1s  lc1  1k
RLC2  lc2s  lc2  1k

* ---------------------------------------------------------------------------
* Logic inputs
* ---------------------------------------------------------------------------
* TRIM is 16, except 20 from 5 us to 13 us.
VEN   ens   0    PULSE(0 {vdd} 200n 2n 2n 1 2)
REN   ens   en   1k
VT4   t4s   0    {vdd}
RT4   t4s   t4   1k
VT2   t2s   0    PULSE(0 {vdd} 5u 2n 2n 8u 100u)
RT2   t2s   t2   1k
VT0   t0s   0    0
RT0   t0s   t0   1k

* ---------------------------------------------------------------------------
* Detector and window comparator
* ---------------------------------------------------------------------------
XPW1  vdd 0 en lc1 nwh1 pwl1 pon1 ponb1 escdrv_pinwell
XPW2  vdd 0 en lc2 nwh2 pwl2 pon2 ponb2 escdrv_pinwell
XR    vdd 0 en ibr lc1 lc2 vdet vref nwh1 pwl1 pon1 ponb1 nwh2 pwl2 pon2 ponb2 vmid escdrv_rect
XW    vdd 0 en ibw vwref t0 t0 t2 t0 t4 vdet vref cmp_hi cmp_lo escdrv_wcmp
CHI   cmp_hi 0   5f
CLO   cmp_lo 0   5f

* Start the filters near their 1.2 Vpp state to shorten the settling.
.ic v(vdet)={vdd/2+0.1905} v(xr.f1)={vdd/2+0.1905} v(vref)={vdd/2} v(xr.f2)={vdd/2}

.control
set num_threads=1
save v(vdet) v(vref) v(cmp_hi) v(cmp_lo) i(VDD)
save v(xw.xcore.th) v(xw.xcore.tl) v(xw.vrb)
tran 2n 61u 0 2.5n

* ---------------------------------------------------------------------------
* Hold at 1.2 Vpp
* ---------------------------------------------------------------------------
let det = v(vdet) - v(vref)
let dhi = v(xw.xcore.th) - v(xw.vrb)
let dlo = v(xw.xcore.tl) - v(xw.vrb)
meas tran det16 avg det from=4u to=5u
meas tran det20 avg det from=12u to=13u
meas tran det_pp pp det from=12.75u to=13u
meas tran idd avg i(VDD) from=11u to=13u
meas tran dhi16 avg dhi from=4u to=5u
meas tran dlo16 avg dlo from=4u to=5u
meas tran dhi20 avg dhi from=12u to=13u
meas tran dlo20 avg dlo from=12u to=13u
let vdet_mv = 1000*det20
let ripple_mv = 1000*det_pp
let idd_ua = -1e6*idd
echo "vdet_mv = $&vdet_mv"
echo "ripple_mv = $&ripple_mv"
echo "idd_ua = $&idd_ua"

* ---------------------------------------------------------------------------
* Trip points on the rising ramp
* ---------------------------------------------------------------------------
* The comparator input at the trip, against its value at the hold, gives the
* threshold in detector volts, and the detector gain at 1.2 Vpp turns it into
* an amplitude. The filter lag drops out of this, and the ramp only has to be
* slow against the comparator delay. TRIM = 20 reuses the trip values of the
* same comparators with its own hold values. The detector is read late in the
* second hold, where it has settled best.
let t_hi = -1
let t_lo = -1
meas tran t_hi when v(cmp_hi)=0.9 rise=1 td=16u
meas tran t_lo when v(cmp_lo)=0.9 fall=1 td=16u
if t_hi > 0 and t_lo > 0
  meas tran dhi_trip find dhi at=$&t_hi
  meas tran dlo_trip find dlo at=$&t_lo
  let amp_hi = 1.2*(det16 - dhi16 + dhi_trip)/det20
  let amp_lo = 1.2*(det16 - dlo16 + dlo_trip)/det20
  let amp_hi20 = 1.2*(det20 - dhi20 + dhi_trip)/det20
  let amp_lo20 = 1.2*(det20 - dlo20 + dlo_trip)/det20
  let centre = (amp_hi + amp_lo)/2
  let centre20 = (amp_hi20 + amp_lo20)/2
  let window = 100*(amp_hi - amp_lo)/centre
  let window20 = 100*(amp_hi20 - amp_lo20)/centre20
  let step = 100*(centre20 - centre)/4/1.2
else
  let amp_hi = -1
  let amp_lo = -1
  let amp_hi20 = -1
  let amp_lo20 = -1
  let centre = -1
  let centre20 = -1
  let window = -1
  let window20 = -1
  let step = -1
end
echo "amp_lo_vpp = $&amp_lo"
echo "amp_hi_vpp = $&amp_hi"
echo "centre_vpp = $&centre"
echo "window_pct = $&window"
echo "amp_lo_vpp_t20 = $&amp_lo20"
echo "amp_hi_vpp_t20 = $&amp_hi20"
echo "centre_vpp_t20 = $&centre20"
echo "window_pct_t20 = $&window20"
echo "trim_step_pct = $&step"
.endc
.end
