* ---------------------------------------------------------------------------
* escdrv_dac.sp : exponential current DAC, prescaler and switches
* ---------------------------------------------------------------------------

* ---------------------------------------------------------------------------
* Prescaler steering cell
* ---------------------------------------------------------------------------
* Off units are steered to VDD rather than cut, so their drains stay put
* and the reference line sees no step when D changes.
.subckt escdrv_dac_steer VDD VSS BIT UNIT LINE
XIP BITB BIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XIN BITB BIT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XBP BITI BITB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XBN BITI BITB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XSON LINE BITI UNIT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA at most, drop under 5 mV
XSOFF VDD BITB UNIT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XSON
.ends escdrv_dac_steer

* ---------------------------------------------------------------------------
* Output switch cell
* ---------------------------------------------------------------------------
* The cascodes stay biased and an NMOS cuts each group from the output. An off
* group's cascode drain is parked at VDD, so the off NMOS sees a negative VGS
* of the output voltage and leaks nothing into ITA or ITB, even at 125 C.
.subckt escdrv_dac_switch VDD VSS VCAS BIT EN UNITA UNITB OUTA OUTB units=1

* enable gate
XNP1 ONB  BIT  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum NAND
XNP2 ONB  EN   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum NAND
XNN1 ONB  BIT  MID  VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked, twice minimum
XNN2 MID  EN   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ stacked, twice minimum
XIP  ON   ONB  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XIN  ON   ONB  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter

* cascodes, one 0.5 um finger a unit
XCA  MA   VCAS UNITA VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={units} $ finger of the reference cascode, so narrow-width Vt matches
XCB  MB   VCAS UNITB VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={units} $ as XCA

* output switches
XSA  MA   ON   OUTA VSS sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*units)} l=0.15 ad={0.29*max(0.42,0.5*units)} as={0.29*max(0.42,0.5*units)} pd={2*max(0.42,0.5*units)+0.58} ps={2*max(0.42,0.5*units)+0.58} $ low Vt, drops 0.07 V at 1 uA a unit with ITA at 0.81 V and 1.62 V
XSB  MB   ON   OUTB VSS sky130_fd_pr__nfet_01v8_lvt w={max(0.42,0.5*units)} l=0.15 ad={0.29*max(0.42,0.5*units)} as={0.29*max(0.42,0.5*units)} pd={2*max(0.42,0.5*units)+0.58} ps={2*max(0.42,0.5*units)+0.58} $ as XSA
XPA  MA   ON   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ parks MA off; L 0.35 leaks 1 pA on at 125 C
XPB  MB   ON   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ as XPA

.ends escdrv_dac_switch

* ---------------------------------------------------------------------------
* DAC with its reference loop open
* ---------------------------------------------------------------------------
* VRS is the reference amplifier's sense input. escdrv_dac ties it to VR, and
* only the loop-gain testbench drives the two apart.
.subckt escdrv_dac_open VDD VSS EN D0 D1 D2 E0 E1 E2 E3 F0 F1 F2 F3 F4 F5 F6 IBIAS ITA ITB VR VRS

XARRAY VDD VSS IBIAS VGP AREF VR P0 P1 P2
+ AF0 AF1 AF2 AF3 AF4 AF5 AF6 AE0 AE1 AE2 AE3
+ BF0 BF1 BF2 BF3 BF4 BF5 BF6 BE0 BE1 BE2 BE3 escdrv_dac_array

* ---------------------------------------------------------------------------
* Cascode bias
* ---------------------------------------------------------------------------
* VCAS follows the unit current, which the prescaler moves eightfold. A copy
* of four units feeds a long low-Vt diode at eight times the unit current
* density. At D = 7 the diode needs more than the supply leaves, so XVN2
* drops out of saturation and VCAS rests at 0.04 to 0.19 V over the corners
* (0.09 V at tt). The units keep 0.22 to 0.58 V above their saturation
* voltage at every D and corner. The cascodes work below theirs at D = 7 with
* ITA and ITB above about 0.65 V, by up to 0.24 V at code 127. The units set
* the current, so they keep the margin, and at 1.62 V and 125 C the two
* saturation voltages together would need 0.01 V more than is left there.
XVU  VU   VGP  VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four array units
XVN1 VU   VU   VSS  VSS sky130_fd_pr__nfet_01v8     w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror
XVN2 VCAS VU   VSS  VSS sky130_fd_pr__nfet_01v8     w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1:1 mirror
XVD  VCAS VCAS VDD  VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a unit W/L at four units' current
XCVC VDD  VCAS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF holds VCAS while group drains swing
XRCAS VR VCAS AREF VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 $ reference cascode, four fingers as in the groups

* ---------------------------------------------------------------------------
* Reference amplifier
* ---------------------------------------------------------------------------
* The amplifier drives VGP and holds the reference cascode's drain VR, and with
* it every prescaler drain, at the prescaler gate voltage IBIAS. The reference
* units then see the output units' drain conditions at every D and corner, and
* VGP no longer depends on the reference's own small gm to recover when EN
* connects the groups.

* tail, raised while EN is high
XAT0 TAIL  IBIAS VSS   VSS sky130_fd_pr__nfet_01v8     w=2  l=20 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 0.5 uA, one prescaler unit's density
XAT1 TAILB IBIAS VSS   VSS sky130_fd_pr__nfet_01v8     w=7  l=20 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 3.5 uA more while enabled
XATS TAIL  ENI   TAILB VSS sky130_fd_pr__nfet_01v8     w=1  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops under 10 mV at 3.5 uA

* input pair and loads
XA1  N3    IBIAS TAIL  VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, leaves the tail 0.2 V at slow
XA2  N4    VRS   TAIL  VSS sky130_fd_pr__nfet_01v8_lvt w=8  l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XA1
XA3  N3    N3    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2  l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ diode load keeps the gate pole above 10 MHz
XA4  N4    N4    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2  l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ as XA3
XA5  N5    N3    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2  l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ 1:1 copy of XA3
XA6  N5    N5    VSS   VSS sky130_fd_pr__nfet_01v8     w=2  l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ sink mirror diode

* push-pull output
* Each side mirrors its load eight times, so VGP can be driven with up to 32 uA
* (eight times the tail) against 16 uA of quiescent current.
XAO  VGP   N4    VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2  l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58  m=8 $ 8:1 from XA4
XAS  VGP   N5    VSS   VSS sky130_fd_pr__nfet_01v8     w=2  l=1  ad=0.58 as=0.58 pd=4.58  ps=4.58  m=8 $ 8:1 from XA6

* large-error drive
* A code change while EN is low needs VGP to move by up to 0.4 V with the
* standby tail alone. Two comparators on VR turn on an extra pull-down when VR
* falls 65 to 110 mV below IBIAS and an extra pull-up when it rises 65 to
* 105 mV above (slow to fast), and both stay off near balance. They are kept weak because a strong
* pair charged the zero capacitor and made VGP ring at tt. Their input gates
* are kept small too, because capacitance on VR makes a pole with the zero's
* 200 kohm near the loop's crossing.
XHB  HP    IBIAS VSS   VSS sky130_fd_pr__nfet_01v8     w=0.5  l=5  ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 uA, drawn as XH1 so narrow-width Vt tracks
XHP  HP    HP    VDD   VDD sky130_fd_pr__pfet_01v8     w=1    l=4  ad=0.29  as=0.29  pd=2.58 ps=2.58 $ load bias diode
XH1  HX    VRS   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.5  l=5  ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.5 uA at balance, four times its load; 2.5 um2 of gate on VR
XH2  HX    HP    VDD   VDD sky130_fd_pr__pfet_01v8     w=0.5  l=8  ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 0.125 uA
XH3  HY    VRS   VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=8.4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.25 uA at balance, half its load; 3.5 um2 of gate on VR
XH4  HY    HP    VDD   VDD sky130_fd_pr__pfet_01v8     w=1    l=4  ad=0.29  as=0.29  pd=2.58 ps=2.58 $ 0.5 uA
XHD  VGP   HX    VSS   VSS sky130_fd_pr__nfet_01v8     w=0.42 l=2  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-down
XHU  VGP   HY    VDD   VDD sky130_fd_pr__pfet_01v8     w=0.42 l=2  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up

* loop zero
* VR is a high-impedance node, so the loop has two integrators (VGP and VR).
* The series 200 kohm and 20 pF give a zero at 40 kHz, below the 67 kHz to
* 1.5 MHz crossing over D, EN and corners.
XRZ  VR    RZ    VSS sky130_fd_pr__res_high_po w=0.35 l=215 $ 200 kohm
XCZ  RZ    VSS       sky130_fd_pr__cap_mim_m3_1 w=100 l=100 $ 20 pF

* estimated wire loads
CwVR  VR    VSS 40f $ reference cascode to three steering cells, the amplifier and the zero, about 200 um
CwN3  N3    VSS 5f  $ inside the amplifier
CwN4  N4    VSS 10f $ reaches the eight output fingers
CwN5  N5    VSS 10f $ reaches the eight output fingers
CwTL  TAIL  VSS 5f  $ inside the amplifier
CwTB  TAILB VSS 5f  $ inside the amplifier
CwRZ  RZ    VSS 5f  $ resistor to capacitor
CwHP  HP    VSS 5f  $ inside the comparators
CwHX  HX    VSS 5f  $ comparator to pull-down
CwHY  HY    VSS 5f  $ comparator to pull-up

* ---------------------------------------------------------------------------
* Enable buffer
* ---------------------------------------------------------------------------
XENP1 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ minimum inverter
XENN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum inverter
XENP2 ENI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ drives eleven NAND inputs
XENN2 ENI ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives eleven NAND inputs

* ---------------------------------------------------------------------------
* Prescaler steering
* ---------------------------------------------------------------------------

XSTEER0 VDD VSS D0 P0 VR escdrv_dac_steer
XSTEER1 VDD VSS D1 P1 VR escdrv_dac_steer
XSTEER2 VDD VSS D2 P2 VR escdrv_dac_steer

* ---------------------------------------------------------------------------
* Output switches
* ---------------------------------------------------------------------------

XSWF0 VDD VSS VCAS F0 ENI AF0 BF0 ITA ITB escdrv_dac_switch units=1
XSWF1 VDD VSS VCAS F1 ENI AF1 BF1 ITA ITB escdrv_dac_switch units=2
XSWF2 VDD VSS VCAS F2 ENI AF2 BF2 ITA ITB escdrv_dac_switch units=4
XSWF3 VDD VSS VCAS F3 ENI AF3 BF3 ITA ITB escdrv_dac_switch units=8
XSWF4 VDD VSS VCAS F4 ENI AF4 BF4 ITA ITB escdrv_dac_switch units=16
XSWF5 VDD VSS VCAS F5 ENI AF5 BF5 ITA ITB escdrv_dac_switch units=32
XSWF6 VDD VSS VCAS F6 ENI AF6 BF6 ITA ITB escdrv_dac_switch units=64
XSWE0 VDD VSS VCAS E0 ENI AE0 BE0 ITA ITB escdrv_dac_switch units=16
XSWE1 VDD VSS VCAS E1 ENI AE1 BE1 ITA ITB escdrv_dac_switch units=16
XSWE2 VDD VSS VCAS E2 ENI AE2 BE2 ITA ITB escdrv_dac_switch units=32
XSWE3 VDD VSS VCAS E3 ENI AE3 BE3 ITA ITB escdrv_dac_switch units=64

* estimated wire loads
CwITA ITA VSS 150f
CwITB ITB VSS 150f

.ends escdrv_dac_open

* ---------------------------------------------------------------------------
* DAC
* ---------------------------------------------------------------------------
.subckt escdrv_dac VDD VSS EN D0 D1 D2 E0 E1 E2 E3 F0 F1 F2 F3 F4 F5 F6 IBIAS ITA ITB
XOPEN VDD VSS EN D0 D1 D2 E0 E1 E2 E3 F0 F1 F2 F3 F4 F5 F6 IBIAS ITA ITB VR VR escdrv_dac_open
.ends escdrv_dac
