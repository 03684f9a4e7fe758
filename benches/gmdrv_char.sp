gmdrv_char
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/escdrv_gmdrv.sp
.include ../circuits/escdrv_pinwell.sp
.param vdd=1.8

* ---------------------------------------------------------------------------
* gmdrv_char.sp : limit, Gm and output of one Gm driver
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
VDD       vdd       0         {vdd}
VDAC      vdac      0         {vdd}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
* DAC stand-in, pin current read by VIT
IT        vdac      itail_s   dc 10u
RT        vdac      itail_s   100meg
VIT       itail_s   itail     0

* enables
VEN       en_s      0         {vdd}
REN       en_s      en        1k
VE0       e0_s      0         {vdd}
RE0       e0_s      e0        1k
VE1       e1_s      0         {vdd}
RE1       e1_s      e1        1k
VE2       e2_s      0         0
RE2       e2_s      e2        1k
VE3       e3_s      0         0
RE3       e3_s      e3        1k

* VMID and the sensed pin
VMID      mid_s     0         {vdd/2}
RMID      mid_s     mid       1k
VREF      ref       0         {vdd/2}
VD        inp_s     ref       dc 0 ac 1 sin(0 0 4meg)
RINP      inp_s     inp       1k

* driven pin, held at VMID plus VOUT
VOB       out_b     0         {vdd/2}
VOUT      out       out_b     dc 0 ac 0 sin(0 0 4meg 0 0 180)

XPW       vdd 0 en out nwh pwl pon ponb escdrv_pinwell
X1        vdd 0 en inp mid out itail e0 e1 e2 e3 nwh pwl pon ponb escdrv_gmdrv

.save v(vdd) v(inp) v(itail) i(vout) i(vit) i(vd) i(vdd)

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* Every figure is taken from vectors, so no failed measure can leak into one.
.control
set num_threads=1
op
let vddv = v(vdd)
set vh = "$&vddv"

* lock point, 10 uA, three slices
alter IT dc=10u
alter VE0 dc=$vh
alter VE1 dc=$vh
alter VE2 dc=0
alter VE3 dc=0
dc VD -0.3 0.3 0.3
let iout = i(vout)
let itl = i(vit)
let snk = -iout[2]/(2*itl[1])
let src = iout[0]/(2*itl[1])
let lim = (snk+src)/2
let vit = v(itail)[1]
let itm = itl[1]
set im = "$&itm"
set limit = "$&lim"
echo "limit_ratio_10u = $&lim"
echo "limit_snk_ratio_10u = $&snk"
echo "limit_src_ratio_10u = $&src"
echo "v_itail_10u = $&vit"

ac lin 1 1k 1k
let gm = mag(i(vout)/v(inp))
let gmms = 1000*gm
let v0 = 1000*2*$limit*$im/gm
echo "gm_ms_10u = $&gmms"
echo "v0_mv_10u = $&v0"

ac lin 1 4meg 4meg
let lag = -180/pi*ph(-i(vout)/v(inp))
let cin = 1e12*imag(-i(vd)/v(inp))/(2*pi*4e6)
echo "lag_deg_10u = $&lag"
echo "cin_pf = $&cin"

alter @VD[acmag]=0
alter @VOUT[acmag]=1
ac lin 1 4meg 4meg
let cout = -1e12*imag(i(vout))/(2*pi*4e6)
echo "cout_pf = $&cout"
alter @VD[acmag]=1
alter @VOUT[acmag]=0

* output resistance over VMID +- 0.3 V
dc VOUT -0.3 0.3 0.15
let gout = abs(deriv(i(vout)))
let rout = 1e-3/vecmax(gout)
echo "rout_kohm_10u = $&rout"

* full limit at the swing ends
alter VD dc=0.3
dc VOUT -0.3 0.3 0.3
let iout = i(vout)
let esnk = 100*abs(iout[0]/iout[1]-1)
set es1 = "$&esnk"
alter VD dc=-0.3
dc VOUT -0.3 0.3 0.3
let iout = i(vout)
let esrc = 100*abs(iout[2]/iout[1]-1)
set es2 = "$&esrc"
let swing = $es1
if $es2 > $es1
  let swing = $es2
end
echo "swing_err_pct_10u = $&swing"
alter VD dc=0

* full scale, code 127, 250 uA, nine slices
alter IT dc=250u
alter VE2 dc=$vh
alter VE3 dc=$vh
dc VD -0.3 0.3 0.3
let iout = i(vout)
let itl = i(vit)
let snk = -iout[2]/(2*itl[1])
let src = iout[0]/(2*itl[1])
let lim = (snk+src)/2
let vit = v(itail)[1]
let itm = itl[1]
set im = "$&itm"
set limit = "$&lim"
echo "limit_ratio_fs = $&lim"
echo "limit_snk_ratio_fs = $&snk"
echo "limit_src_ratio_fs = $&src"
echo "v_itail_fs = $&vit"

ac lin 1 1k 1k
let gm = mag(i(vout)/v(inp))
let gmms = 1000*gm
let v0 = 1000*2*$limit*$im/gm
echo "gm_ms_fs = $&gmms"
echo "v0_mv_fs = $&v0"

ac lin 1 4meg 4meg
let lag = -180/pi*ph(-i(vout)/v(inp))
echo "lag_deg_fs = $&lag"

dc VOUT -0.3 0.3 0.15
let gout = abs(deriv(i(vout)))
let rout = 1e-3/vecmax(gout)
echo "rout_kohm_fs = $&rout"

* range: the limit with the pins at VMID +- 0.33 V against VMID
alter VD dc=0.3
dc VOUT -0.33 0.33 0.33
let iout = i(vout)
let esnk = 100*abs(iout[0]/iout[1]-1)
set es1 = "$&esnk"
alter VD dc=-0.3
dc VOUT -0.33 0.33 0.33
let iout = i(vout)
let esrc = 100*abs(iout[2]/iout[1]-1)
set es2 = "$&esrc"
let swing = $es1
if $es2 > $es1
  let swing = $es2
end
echo "range_err_pct = $&swing"
alter VD dc=0

* disabled leakage into OUT
alter VEN dc=0
dc VOUT -0.3 0.3 0.6
let ioff = 1e9*vecmax(abs(i(vout)))
echo "ioff_na = $&ioff"
alter VEN dc=$vh

* OUT forced from rail to rail at the lock point
let vhalf = $vh/2
let vquarter = $vh/4
set hv = "$&vhalf"
set qv = "$&vquarter"
alter IT dc=10u
alter VE2 dc=0
alter VE3 dc=0
dc VOUT -$hv $hv $qv
let irail = 1e6*vecmax(abs(i(vout)))
echo "iout_rail_max_ua = $&irail"

* quiescent supply current at the lock point and at full scale
tran 2n 200n
let idd = -1e6*mean(i(vdd))
echo "idd_ua_10u = $&idd"
alter IT dc=250u
alter VE2 dc=$vh
alter VE3 dc=$vh
tran 2n 200n
let idd = -1e6*mean(i(vdd))
echo "idd_ua_fs = $&idd"
alter IT dc=10u
alter VE2 dc=0
alter VE3 dc=0

* supply current with 1.2 Vpp across the pins
alter @VD[sin]=[ 0 0.3 4meg ]
alter @VOUT[sin]=[ 0 0.3 4meg 0 0 180 ]
tran 2n 1u 0 2n
let late = time ge 0.5u
let charge = integ(-i(vdd)*late)
let qend = charge[length(charge)-1]
let iddsig = 1e6*qend/0.5u
echo "idd_sig_ua_10u = $&iddsig"
.endc
.end
