* ---------------------------------------------------------------------------
* lost_ground.sp : tank pins of a core whose ground is open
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

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
* The core's VSS reaches the board ground only through the rest of the open
* chip. VDD stays on the board supply.
VDD      vdd    0      {vdd}
RVSS     vss    0      10Meg
CVSS     vss    0      1n

* ---------------------------------------------------------------------------
* Inputs
* ---------------------------------------------------------------------------
* The parts that drive the inputs sit on the board ground: EN and the code
* low through 1 kohm, IREF and VWREF on, TRIM 16.
* IREF comes from a PMOS mirror on VDD, as on the chip, so it cannot push
* the reference pin above VDD the way an ideal source would.
IREFB    irefb  0      1u
XMRD     irefb  irefb  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2 l=2
XMRO     iref   irefb  vdd    vdd    sky130_fd_pr__pfet_01v8 w=2 l=2
REN      0      en     1k
VWREF    wref_src 0    0.3
RWREF    wref_src wref 10k
RT0      0      t0     1k
RT1      0      t1     1k
RT2      0      t2     1k
RT3      0      t3     1k
RT4      vdd    t4     1k
RD0      0      d0     1k
RD1      0      d1     1k
RD2      0      d2     1k
RE0      0      e0     1k
RE1      0      e1     1k
RE2      0      e2     1k
RE3      0      e3     1k
RF0      0      f0     1k
RF1      0      f1     1k
RF2      0      f2     1k
RF3      0      f3     1k
RF4      0      f4     1k
RF5      0      f5     1k
RF6      0      f6     1k

XCORE vdd vss en iref wref t0 t1 t2 t3 t4
+ d0 d1 d2 e0 e1 e2 e3 f0 f1 f2 f3 f4 f5 f6 cmp_hi cmp_lo lc1 lc2 escdrv_core

* ---------------------------------------------------------------------------
* Pin drive
* ---------------------------------------------------------------------------
* LC2 follows LC1 with gain -1 (opposite) or +1 (same). 10 ohm stands for
* the coil's series resistance.
VLC1     lc1s   0      dc 0
RLC1     lc1s   lc1    10
ELC2     lc2e   0      lc1s 0 -1
VLC2     lc2s   lc2e   dc 0
RLC2     lc2s   lc2    10

* ---------------------------------------------------------------------------
* Sweep continuation
* ---------------------------------------------------------------------------
* As in the unsupplied bench: an event-driven part keeps ngspice in HSPICE
* mode from solving every DC point from scratch. It draws no current.
.model en_level_bridge adc_bridge(in_low=0.5 in_high=1.0)
AEN      [en]   [en_level] en_level_bridge

.control
set num_threads=1
let points = 81
let low_edge = 0.3 + 1e-6
let worst_low = -1
let worst_all = -1
let vss_high = -10
let vss_low = 10
let en_worst = 0

* ---------------------------------------------------------------------------
* DC sweeps, pins opposite and then the same
* ---------------------------------------------------------------------------
foreach mode 1 2
  if $mode = 1
    set low_name = opposite_low_ua
    set all_name = opposite_ua
    set table = lost_ground_opposite.dat
  else
    alter ELC2 gain = 1
    set low_name = same_low_ua
    set all_name = same_ua
    set table = lost_ground_same.dat
  end

  save v(lc1) v(lc2) v(vss) v(en) i(VLC1) i(VLC2) i(VDD)
  dc VLC1 -1.0 1.0 0.025
  let swept = length(v(lc1))
  if swept < points
    echo "lost_ground: sweep $mode stopped after $&swept of $&points points"
    quit 1
  end

  * currents into the core at the pins, VDD and EN
  let i1 = -i(VLC1)
  let i2 = -i(VLC2)
  let idd = -i(VDD)
  let ien = -v(en) / 1k
  wrdata $table v(lc1) v(lc2) i1 i2 idd ien v(vss)

  let a1 = abs(i1)
  let a2 = abs(i2)
  let pin_i = (a1 ge a2) * a1 + (a1 lt a2) * a2
  let m1 = abs(v(lc1))
  let m2 = abs(v(lc2))
  let pin_v = (m1 ge m2) * m1 + (m1 lt m2) * m2
  let low_i = (pin_v le low_edge) * pin_i
  let mode_low = 1e6 * vecmax(low_i)
  let mode_all = 1e6 * vecmax(pin_i)
  echo "$low_name = $&mode_low"
  echo "$all_name = $&mode_all"
  if mode_low > worst_low
    let worst_low = mode_low
  end
  if mode_all > worst_all
    let worst_all = mode_all
  end

  let en_mode = 1e6 * vecmax(abs(ien))
  if en_mode > en_worst
    let en_worst = en_mode
  end

  let top = vecmax(v(vss))
  let bottom = vecmin(v(vss))
  if top > vss_high
    let vss_high = top
  end
  if bottom < vss_low
    let vss_low = bottom
  end
  destroy
end

echo "pin_low_ua = $&worst_low"
echo "pin_ua = $&worst_all"
echo "vss_max_v = $&vss_high"
echo "vss_min_v = $&vss_low"
echo "en_ua = $&en_worst"
.endc
.end
