* ---------------------------------------------------------------------------
* slice_step.sp : driver limit across the slice switches
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/escdrv_gmdrv.sp
.include ../circuits/escdrv_pinwell.sp
.param vdd=1.8
* Steps are read to 0.01 %, so the operating points are solved tightly.
.option reltol=1e-5

* ---------------------------------------------------------------------------
* Supplies and sources
* ---------------------------------------------------------------------------
VDD       vdd       0         {vdd}
VDAC      vdac      0         {vdd}

* DAC stand-in, pin current read by VIT
IT        vdac      itail_s   dc 10u
RT        vdac      itail_s   100meg
VIT       itail_s   itail     0

VEN       en_s      0         {vdd}
REN       en_s      en        1k
VE0       e0_s      0         {vdd}
RE0       e0_s      e0        1k
VE1       e1_s      0         0
RE1       e1_s      e1        1k
VE2       e2_s      0         0
RE2       e2_s      e2        1k
VE3       e3_s      0         0
RE3       e3_s      e3        1k

* VMID and the sensed pin, 0.3 V either side steers the pair fully
VMID      mid_s     0         {vdd/2}
RMID      mid_s     mid       1k
VREF      ref       0         {vdd/2}
VD        inp_s     ref       dc 0
RINP      inp_s     inp       1k

* driven pin held at VMID
VOUT      out       0         {vdd/2}

XPW       vdd 0 en out nwh pwl pon ponb escdrv_pinwell
X1        vdd 0 en inp mid out itail e0 e1 e2 e3 nwh pwl pon ponb escdrv_gmdrv

.save v(vdd) i(vout) i(vit)

* ---------------------------------------------------------------------------
* Measurements
* ---------------------------------------------------------------------------
* Each code pair steps ITAIL by one code and, at 48, 80 and 112, switches the
* next slices on. The limit ratio is the swing of the output current between
* full steer each way over twice the tail current.
.control
set num_threads=1
op
let vddv = v(vdd)
set vh = "$&vddv"

* codes 47 and 48
alter IT dc=7.81u
dc VD -0.3 0.3 0.6
let iout = i(vout)
let itl = i(vit)
let ratio = (iout[0]-iout[1])/(2*(itl[0]+itl[1]))
set r47 = "$&ratio"
alter IT dc=8.06u
alter VE1 dc=$vh
dc VD -0.3 0.3 0.6
let iout = i(vout)
let itl = i(vit)
let ratio = (iout[0]-iout[1])/(2*(itl[0]+itl[1]))
set r48 = "$&ratio"

* codes 79 and 80
alter IT dc=31.25u
dc VD -0.3 0.3 0.6
let iout = i(vout)
let itl = i(vit)
let ratio = (iout[0]-iout[1])/(2*(itl[0]+itl[1]))
set r79 = "$&ratio"
alter IT dc=32.26u
alter VE2 dc=$vh
dc VD -0.3 0.3 0.6
let iout = i(vout)
let itl = i(vit)
let ratio = (iout[0]-iout[1])/(2*(itl[0]+itl[1]))
set r80 = "$&ratio"

* codes 111 and 112
alter IT dc=125.0u
dc VD -0.3 0.3 0.6
let iout = i(vout)
let itl = i(vit)
let ratio = (iout[0]-iout[1])/(2*(itl[0]+itl[1]))
set r111 = "$&ratio"
alter IT dc=129.0u
alter VE3 dc=$vh
dc VD -0.3 0.3 0.6
let iout = i(vout)
let itl = i(vit)
let ratio = (iout[0]-iout[1])/(2*(itl[0]+itl[1]))
set r112 = "$&ratio"

let s48 = 100*($r48/$r47 - 1)
let s80 = 100*($r80/$r79 - 1)
let s112 = 100*($r112/$r111 - 1)
let worst = abs(s48)
if abs(s80) > worst
  let worst = abs(s80)
end
if abs(s112) > worst
  let worst = abs(s112)
end
echo "ratio_47 = $r47"
echo "step_48_pct = $&s48"
echo "step_80_pct = $&s80"
echo "step_112_pct = $&s112"
echo "step_pct = $&worst"
.endc
.end
