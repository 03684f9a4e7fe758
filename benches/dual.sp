* ---------------------------------------------------------------------------
* dual.sp : unsupplied core on a tank coupled to a driven coil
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
* Differential Vpp on the dead pins; signoff sets 1.2 and 4
.param vpp=1.2
.csparam vpp_target={vpp}

* ---------------------------------------------------------------------------
* Unsupplied core
* ---------------------------------------------------------------------------
* RSUP and CSUP are the rest of an open chip, and VDD at 0 V is 1 kohm alone.
* An open VDD holds its level for milliseconds, so it keeps the value of the
* operating point, where the pins are at their peaks.
RSUP     vdd    0      10Meg
CSUP     vdd    0      1n
RIREF    iref   0      1k
REN      0      en     1k
VWREF    wref_src 0    dc 0
RWREF    wref_src wref 10k
RT0      0      t0     1k
RT1      0      t1     1k
RT2      0      t2     1k
RT3      0      t3     1k
RT4      0      t4     1k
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

XCORE vdd 0 en iref wref t0 t1 t2 t3 t4
+ d0 d1 d2 e0 e1 e2 e3 f0 f1 f2 f3 f4 f5 f6 cmp_hi cmp_lo lc1 lc2 escdrv_core

* pin current probes
VPIN1    b1     lc1    0
VPIN2    b2     lc2    0

* ---------------------------------------------------------------------------
* Coupled tanks, Q 20, classical
* ---------------------------------------------------------------------------
* A is the driven coil, B the unsupplied chip's. VKA and VKB hold each pin
* difference at its start value through the operating point and step to zero
* at t = 0, as VKICK in the tank subcircuit does.
VKA      a1     ka     dc 0 pwl(0 0 1n 0)
LA       ka     ca     10u
RA       ca     a2     {251.6/20}
CA1      a1     0      316p
CA2      a2     0      316p
CPA1     a1     0      5p
CPA2     a2     0      5p

VKB      b1     kb     dc 0 pwl(0 0 1n 0)
LB       kb     cb     10u
RB       cb     b2     {251.6/20}
CB1      b1     0      316p
CB2      b2     0      316p
CPB1     b1     0      5p
CPB2     b2     0      5p
* Board leakage of the dead tank, 1 Gohm a pin. It gives the pins' common
* mode a dc path, and it sits outside the pin probes, so it is not in the
* load.
RLB1     b1     0      1G
RLB2     b2     0      1G

KAB      LA     LB     0.5

* Drive in antiphase through 20 kohm a pin. 40 kohm across the pins is eight
* times the tank's 5 kohm, so the live side stays near a current drive.
VDA1     da1    0      dc 0 sin(0 0 3.266Meg 0 0 0)
VDA2     da2    0      dc 0 sin(0 0 3.266Meg 0 0 180)
RDA1     da1    a1     20k
RDA2     da2    a2     20k

* An unsupplied core makes Newton fail from its junction guesses, so each
* operating point goes straight to gmin stepping, from the pins near their
* start values (the kick leaves about vpp / 2 across them).
.nodeset v(b1)={vpp/4} v(b2)={-vpp/4}
.nodeset v(xcore.pon1)=0 v(xcore.pon2)=0 v(xcore.ponb1)=0 v(xcore.ponb2)=0 v(xcore.nwh1)=0 v(xcore.nwh2)=0 v(xcore.pwl1)=0 v(xcore.pwl2)=0
.option noopiter

.control
set num_threads=1
* Where gmin and source stepping fail (4 Vpp at some corners), ngspice finds
* the operating point by a transient. Its default 10 us leaves 2 % of the
* coupled tanks' ringing (envelope time constant 2.4 us) across the coils,
* which the start check below refuses; 100 us leaves none.
optran 0 1 1 100n 40u 30u

* ---------------------------------------------------------------------------
* Linear coupled tanks at the lower normal mode
* ---------------------------------------------------------------------------
* Phasors for unit current in coil A: VA and VB are the pin differences, VP
* the pin source, YB the dead tank's admittance across its pins. A quantity X
* runs as Re(X T e^jwt), where T turns VA to its peak at t = 0. The caps then
* carry no current at t = 0, so the operating point matches the steady state.
let coil = 10e-6
let rs = 251.6 / 20
let cpin = 321e-12
let coupling = 0.5
let rdrive = 20e3
let freq = 4e6 / sqrt(1 + coupling)
let w = 2 * pi * freq
let zl = rs + j(w * coil)
let zm = j(w * coupling * coil)
let yc = j(w * cpin / 2)

* Steps of a 45th of a cycle make a lossless pin read about -4e-4 of its
* reactive power as real power. The power is taken with 1e-3 of the reactive
* power added, so the load is never read high, and a power too small to
* resolve gives a lower bound (load_resolved = 0).
let period = 1 / freq
let per = 200
let tstep = period / per
let tmax = period / 45
let probe_cycles = 1.5
let main_cycles = 9
let half = 2 * per
let resolution = 1e-3

let worst = 1e30
let vmin_all = 1e30
let ycore = 0
let target = 0
let cycles = 0
let load = 0
let low = 0

* ---------------------------------------------------------------------------
* Runs: VDD open and at 0 V, the dead pins at vpp
* ---------------------------------------------------------------------------
* Each run first starts from the steady state of the tanks alone (probe) and
* reads the core's admittance at the drive frequency from the last cycle. The
* main run starts again with that admittance in the dead tank, and its last
* four whole cycles are measured.
foreach run 1 2
  foreach pass 1 2
    * ngspice leaves the coupled coils charged in the next operating point
    * unless the circuit is reset, so every transient starts from a reset.
    reset
    let target = $&vpp_target
    if $run = 1
      set name = open
    end
    if $run = 2
      set name = zero
      alter RSUP = 1k
      alter CSUP = 0
    end
    if $pass = 1
      set stage = probe
      let ycore = 0
      let cycles = probe_cycles
    else
      set stage = main
      let cycles = main_cycles
    end

    * drive and start values
    let yb = yc + ycore
    let vb = zm / (1 + zl * yb)
    let ib = -yb * vb
    let va = zl + zm * ib
    let vp = va / 2 + rdrive * (1 + yc * va)
    let turn = conj(va) / mag(va)
    let scale = target / 2 / mag(vb)
    let amp = scale * mag(vp)
    let phase = 180 / pi * (ph(vp) - ph(va)) + 90
    let phase2 = phase + 180
    let kick_a = scale * mag(va)
    let kick_b = scale * real(vb * turn)
    alter @VDA1[sin] = [ 0 $&amp $&freq 0 0 $&phase ]
    alter @VDA2[sin] = [ 0 $&amp $&freq 0 0 $&phase2 ]
    alter VKA dc = $&kick_a
    alter VKB dc = $&kick_b
    alter @VKA[pwl] = [ 0 $&kick_a 1n 0 ]
    alter @VKB[pwl] = [ 0 $&kick_b 1n 0 ]

    save v(lc1) v(lc2) i(VPIN1) i(VPIN2) v(ka) v(ca) v(kb) v(cb)
    let tstop = cycles * period
    tran $&tstep $&tstop 0 $&tmax
    let coil_dc = abs(v(ka)[0] - v(ca)[0]) + abs(v(kb)[0] - v(cb)[0])
    if coil_dc > 1e-3
      echo "dual: $name $stage starts with $&coil_dc V across the coils"
      quit 1
    end

    linearize v(lc1) v(lc2) i(VPIN1) i(VPIN2)
    let n = length(v(lc1))
    if n < cycles * per
      echo "dual: $name $stage ended after $&n points"
      quit 1
    end
    let last = n - 2
    let v1 = v(lc1)
    let v2 = v(lc2)
    let vd = v1 - v2
    let i1 = i(VPIN1)
    let i2 = i(VPIN2)

    * fundamental phasors over the measured whole cycles
    if $pass = 1
      let first = n - 1 - per
    else
      let first = n - 1 - 2 * half
    end
    let cw = cos(w * time[first, last])
    let sw = sin(w * time[first, last])
    let vf1 = 2 * mean(v1[first, last] * cw) - j(2 * mean(v1[first, last] * sw))
    let vf2 = 2 * mean(v2[first, last] * cw) - j(2 * mean(v2[first, last] * sw))
    let if1 = 2 * mean(i1[first, last] * cw) - j(2 * mean(i1[first, last] * sw))
    let if2 = 2 * mean(i2[first, last] * cw) - j(2 * mean(i2[first, last] * sw))

    if $pass = 1
      let ycore = (if1 - if2) / 2 / (vf1 - vf2)
    else
      let middle = first + half
      let p = v1 * i1 + v2 * i2
      let sq_a = mean(vd[first, middle - 1] * vd[first, middle - 1])
      let sq_b = mean(vd[middle, last] * vd[middle, last])
      let power = mean(p[first, last])
      let reactive = abs(imag(vf1 * conj(if1)) + imag(vf2 * conj(if2))) / 2
      let drift = 100 * (sqrt(sq_b / sq_a) - 1)
      let vpp = vecmax(vd[first, last]) - vecmin(vd[first, last])
      let low1 = vecmin(v1[first, last])
      let low2 = vecmin(v2[first, last])
      let low = (low1 lt low2) * low1 + (low1 ge low2) * low2

      let floor = resolution * reactive
      if power + floor <= 0
        echo "dual: the dead pins of $name give out $&power W, more than the resolution"
        quit 1
      end
      let resolved = power gt floor
      let load = 1e-6 * (sq_a + sq_b) / 2 / (power + floor)
      echo "load_mohm_$name = $&load"
      echo "load_resolved_$name = $&resolved"
      echo "vpp_$name = $&vpp"
      echo "vmin_v_$name = $&low"
      echo "settle_pct_$name = $&drift"
      if abs(drift) > 1
        echo "dual: $name is not settled, the dead-pin amplitude moved $&drift % across the window"
        quit 1
      end
    end
    destroy all
  end

  if load < worst
    let worst = load
  end
  if low < vmin_all
    let vmin_all = low
  end
end

echo "load_mohm = $&worst"
echo "vmin_v = $&vmin_all"
.endc
.end
