* ---------------------------------------------------------------------------
* dacref_loop.sp : DAC reference amplifier loop gain
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/escdrv_bias.sp
.include ../circuits/escdrv_dac_array.sp
.include ../circuits/escdrv_dac.sp
.include ../circuits/escdrv_gmdrv.sp
.param vdd=1.8

.include escdrv_dac_load.sp

* ---------------------------------------------------------------------------
* DAC with the loop broken at the amplifier's sense input
* ---------------------------------------------------------------------------
* Tian's method ("Striving for Small-Signal Stability", Tian et al.): one ac
* run with the series source VINJ and one with the shunt source IINJ at the
* same point. Every gate that senses VR is on the VRS side, so the return
* ratio holds the amplifier and both comparators, and the loading of VR is
* kept exactly. Both sources are zero at DC, so the operating point is that
* of the closed loop.
.subckt dacref_break VDD VSS EN D0 D1 D2 E0 E1 E2 E3 F0 F1 F2 F3 F4 F5 F6 IBIAS ITA ITB
XOPEN VDD VSS EN D0 D1 D2 E0 E1 E2 E3 F0 F1 F2 F3 F4 F5 F6 IBIAS ITA ITB VR VRS escdrv_dac_open
VINJ VRS VR dc 0 ac 1
IINJ VSS VR dc 0 ac 0
.ends dacref_break

XDAC vdd 0 en d0 d1 d2 e0 e1 e2 e3 f0 f1 f2 f3 f4 f5 f6 ibdac ita itb dacref_break

.control
set num_threads=1
set worst = 1000

* states: EN high then low, codes 127 and 16
foreach en 1 0
  if $en = 0
    alter ven dc = 0
  end
  foreach code 127 16
    alter vcode dc = $code
    set state = en{$en}_c{$code}

    * series injection, Tv = -v(VR) / v(VRS)
    alter @v.xdac.vinj[acmag] = 1
    alter @i.xdac.iinj[acmag] = 0
    ac dec 40 1 1G
    let tv = -v(xdac.vr) / v(xdac.vrs)
    set vplot = $curplot

    * shunt injection, Ti = current into VR / current into the sense side
    alter @v.xdac.vinj[acmag] = 0
    alter @i.xdac.iinj[acmag] = 1
    ac dec 40 1 1G
    let isense = -i(v.xdac.vinj)
    let ti = (1 - isense) / isense
    let tv = {$vplot}.tv

    * return ratio
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(t)
    let tph = 180 / pi * cph(t)

    * negative feedback, so a large gain near 0 deg at low frequency
    let g0 = tdb[0]
    let p0 = tph[0]
    if g0 < 20 or abs(p0) >= 90
      echo "dacref_loop: $state has a low-frequency loop gain of $&g0 dB at $&p0 deg"
      quit 1
    end

    * first unity crossing, interpolated
    let n = length(tdb)
    let kc = 0
    let k = 1
    while k < n
      if kc = 0 and tdb[k] < 0
        let kc = k
      end
      let k = k + 1
    end
    if kc = 0
      echo "dacref_loop: $state never falls below unity gain"
      quit 1
    end
    let x = tdb[kc-1] / (tdb[kc-1] - tdb[kc])
    let fc = real(frequency[kc-1]) * (real(frequency[kc]) / real(frequency[kc-1])) ^ x
    let pm = 180 + tph[kc-1] + x * (tph[kc] - tph[kc-1])
    let pm = pm - 360 * floor((pm + 180) / 360)

    * gain margin
    * Where the phase never falls to -180 deg above fc, the gain at 1 GHz is
    * given, which is a lower bound.
    let gm = -tdb[n-1]
    let k = kc
    while k < n
      if tph[k] <= -180 and -tdb[k] < gm
        let gm = -tdb[k]
      end
      let k = k + 1
    end

    echo "pm_{$state}_deg = $&pm"
    echo "fc_{$state}_hz = $&fc"
    echo "gm_{$state}_db = $&gm"
    if pm < $worst
      set worst = "$&pm"
    end
  end
end

echo "pm_deg = $worst"
.endc
.end
