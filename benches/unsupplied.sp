* ---------------------------------------------------------------------------
* unsupplied.sp : tank pins of an unsupplied core, and its load when off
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
.include ../circuits/escdrv_core.sp
.param vdd=1.8
.csparam vlevel={vdd}

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
* RSUP is the only path from VDD at DC. It starts as the rest of an open chip
* (10 Mohm), and is altered to 1 kohm for VDD at 0 V and to 1 ohm from VSUP
* for the powered core.
VSUP     sup    0      dc 0
RSUP     sup    vdd    10Meg
CSUP     vdd    0      1n

* ---------------------------------------------------------------------------
* Inputs, 1 kohm to VSS while unsupplied
* ---------------------------------------------------------------------------
IREF     vdd    iref   dc 0
RIREF    iref   0      1k
VEN      en_src 0      dc 0
REN      en_src en     1k
VWREF    wref_src 0    dc 0
RWREF    wref_src wref 10k
RT0      0      t0     1k
RT1      0      t1     1k
RT2      0      t2     1k
RT3      0      t3     1k
VT4      t4s    0      dc 0
RT4      t4s    t4     1k

VD0      d0s    0      dc 0
VD1      d1s    0      dc 0
VD2      d2s    0      dc 0
VE0      e0s    0      dc 0
VE1      e1s    0      dc 0
VE2      e2s    0      dc 0
VE3      e3s    0      dc 0
VF0      f0s    0      dc 0
VF1      f1s    0      dc 0
VF2      f2s    0      dc 0
VF3      f3s    0      dc 0
VF4      f4s    0      dc 0
VF5      f5s    0      dc 0
VF6      f6s    0      dc 0
RD0      d0s    d0     1k
RD1      d1s    d1     1k
RD2      d2s    d2     1k
RE0      e0s    e0     1k
RE1      e1s    e1     1k
RE2      e2s    e2     1k
RE3      e3s    e3     1k
RF0      f0s    f0     1k
RF1      f1s    f1     1k
RF2      f2s    f2     1k
RF3      f3s    f3     1k
RF4      f4s    f4     1k
RF5      f5s    f5     1k
RF6      f6s    f6     1k

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------
XCORE vdd 0 en iref wref t0 t1 t2 t3 t4
+ d0 d1 d2 e0 e1 e2 e3 f0 f1 f2 f3 f4 f5 f6 cmp_hi cmp_lo lc1 lc2 escdrv_core

* ---------------------------------------------------------------------------
* Pin drive
* ---------------------------------------------------------------------------
* LC2 follows LC1 with gain -1 (opposite) or +1 (same), plus VOFF. 10 ohm
* stands for the coil's series resistance. The ac drive is differential.
VLC1     lc1s   0      dc 0 ac 0.5
RLC1     lc1s   lc1    10
ELC2     lc2e   0      lc1s 0 -1
VOFF     lc2s   lc2e   dc 0
RLC2     lc2s   lc2    10

* ---------------------------------------------------------------------------
* Sweep continuation
* ---------------------------------------------------------------------------
* In HSPICE mode ngspice solves every DC point from scratch unless the deck
* holds an event-driven part, and an unsupplied core then takes gmin stepping
* at every point (about 3 s each). This bridge on EN is that part, so each
* point starts from the last one. It draws no current.
.model en_level_bridge adc_bridge(in_low=0.5 in_high=1.0)
AEN      [en]   [en_level] en_level_bridge

.control
set num_threads=1
set vs = "$&vlevel"
let vhalf = $vs / 2
let points = 81
let low_edge = 0.3 + 1e-6

* ---------------------------------------------------------------------------
* Unsupplied DC sweeps
* ---------------------------------------------------------------------------
* Cases 1 and 2 have VDD open, 3 and 4 VDD at 0 V. Cases 1 and 3 drive the
* pins opposite, 2 and 4 the same.
let worst_low = -1
let worst_all = -1
let low_case = 0
let all_case = 0
let low_at = 0
let all_at = 0
let vdd_open_max = 0
foreach case 1 2 3 4
  if $case = 1
    alter RSUP = 10Meg
    alter ELC2 gain = -1
    set low_name = open_opposite_low_ua
    set all_name = open_opposite_ua
  end
  if $case = 2
    alter ELC2 gain = 1
    set low_name = open_same_low_ua
    set all_name = open_same_ua
  end
  if $case = 3
    alter RSUP = 1k
    alter ELC2 gain = -1
    set low_name = zero_opposite_low_ua
    set all_name = zero_opposite_ua
  end
  if $case = 4
    alter ELC2 gain = 1
    set low_name = zero_same_low_ua
    set all_name = zero_same_ua
  end

  save v(lc1) v(lc2) v(vdd) i(VLC1) i(VOFF)
  dc VLC1 -1.0 1.0 0.025
  let swept = length(v(lc1))
  if swept < points
    echo "unsupplied: sweep $case stopped after $&swept of $&points points"
    quit 1
  end

  * current into either pin, against the larger pin magnitude
  let i1 = abs(i(VLC1))
  let i2 = abs(i(VOFF))
  let pin_i = (i1 ge i2) * i1 + (i1 lt i2) * i2
  let m1 = abs(v(lc1))
  let m2 = abs(v(lc2))
  let pin_v = (m1 ge m2) * m1 + (m1 lt m2) * m2
  let low_i = (pin_v le low_edge) * pin_i
  let case_low = 1e6 * vecmax(low_i)
  let case_all = 1e6 * vecmax(pin_i)
  echo "$low_name = $&case_low"
  echo "$all_name = $&case_all"

  let k = 0
  while k < points
    if low_i[k] * 1e6 > worst_low
      let worst_low = low_i[k] * 1e6
      let low_case = $case
      let low_at = v(lc1)[k]
    end
    if pin_i[k] * 1e6 > worst_all
      let worst_all = pin_i[k] * 1e6
      let all_case = $case
      let all_at = v(lc1)[k]
    end
    let k = k + 1
  end
  if $case < 3
    let case_vdd = vecmax(v(vdd))
    if case_vdd > vdd_open_max
      let vdd_open_max = case_vdd
    end
  end
  destroy
end

echo "pin_low_ua = $&worst_low"
echo "pin_low_case = $&low_case"
echo "pin_low_lc1_v = $&low_at"
echo "pin_ua = $&worst_all"
echo "pin_case = $&all_case"
echo "pin_lc1_v = $&all_at"
echo "vdd_open_max_v = $&vdd_open_max"

* ---------------------------------------------------------------------------
* Powered core, pins at VDD/2
* ---------------------------------------------------------------------------
* IREF on, TRIM 16, code 51 (the Q 100 lock), EN low and then high.
alter RSUP = 1
alter VSUP dc = $vs
alter RIREF = 100Meg
alter IREF dc = 1u
alter VWREF dc = 0.3
alter VT4 dc = $vs
alter VD0 dc = $vs
alter VE0 dc = $vs
alter VE1 dc = $vs
alter VF1 dc = $vs
alter VF2 dc = $vs
alter ELC2 gain = -1
alter VLC1 dc = $&vhalf
alter VOFF dc = $vs

foreach state 0 1
  if $state = 1
    alter VEN dc = $vs
  end
  save v(lc1) v(lc2) i(VLC1) i(VOFF)
  ac lin 1 4Meg 4Meg
  let id = (i(VOFF) - i(VLC1)) / 2
  let y = id / (v(lc1) - v(lc2))
  let g_diff = real(y)
  let c_diff = imag(y) / (2 * pi * 4e6)
  let cpin = 2e12 * c_diff
  if $state = 0
    if g_diff <= 0
      echo "unsupplied: the powered core with EN low shows $&g_diff S across the pins"
      quit 1
    end
    let load = 1e-6 / g_diff
    echo "off_load_mohm = $&load"
    echo "cpin_pf = $&cpin"
  else
    echo "cpin_on_pf = $&cpin"
  end
  destroy
end
.endc
.end
