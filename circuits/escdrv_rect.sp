* ---------------------------------------------------------------------------
* escdrv_rect.sp : full-wave amplitude rectifier with RC filter
* ---------------------------------------------------------------------------

.subckt escdrv_rect VDD VSS EN IBIAS LC1 LC2 VDET VREF
+ NWH1 PWL1 PON1 PONB1 NWH2 PWL2 PON2 PONB2 VMID

* EN is not used. The detector runs whenever the supply is up, so VDET has
* settled by the time the amplitude loop is enabled.

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
XMB0  IBIAS IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=1.2 l=4 ad=0.35 as=0.35 pd=2.98 ps=2.98 $ pin at 0.75 to 0.84 V over corners
XMB1  TAIL  IBIAS VSS   VSS sky130_fd_pr__nfet_01v8 w=2.4 l=4 ad=0.70 as=0.70 pd=5.38 ps=5.38 $ 4 uA tail, same L as the diode

* ---------------------------------------------------------------------------
* Polarity comparator, LC1 against LC2
* ---------------------------------------------------------------------------
* Symmetric OTA driving the switches. Its delay of about 3 ns costs only
* 1 - cos(2 pi f t) of the rectified mean, near 0.3 % at 4 MHz.
XMI1  PD1   LC1   TAIL  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt keeps the tail saturated at VMID 0.81 V, about 10 fF on the pin
XMI2  PD2   LC2   TAIL  VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMI1
XMP1  PD1   PD1   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt diode leaves headroom at 1.62 V
XMP2  PD2   PD2   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XMP1
XMP3  PN3   PD1   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the LC1 side
XMP4  CO    PD2   VDD   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the LC2 side, pulls CO up
XMN3  PN3   PN3   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ short L for a fast mirror pole
XMN4  CO    PN3   VSS   VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to XMN3, pulls CO down

* CO is high while LC2 is above LC1
XMN5  SELA  CO    VSS   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small first gate keeps CO fast
XMP5  SELA  CO    VDD   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the NMOS width
XMN6  SELB  SELA  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two gate drivers
XMP6  SELB  SELA  VDD   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the NMOS width

* ---------------------------------------------------------------------------
* Switch gate drivers
* ---------------------------------------------------------------------------
* Each gate swings between the wells of its own pin. Without supply PON falls
* to PWL and PONB rises to NWH, so both rails of a driver meet and the NMOS
* switch gates sit at PWL and the PMOS switch gates at NWH.
XMG1N GN1   SELB  PWL1  PWL1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the PWL1 well, so GN1 can follow PWL1 below VSS; L 0.5 limits crossover current
XMG1P GN1   SELB  PON1  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ GN1 stays at or below VDD; 1 ns into the switch gate
XMH1P GP1   SELA  NWH1  NWH1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ in the NWH1 well, so GP1 can follow NWH1 above VDD
XMH1N GP1   SELA  PONB1 VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ GP1 stays at or above VSS
XMG2N GN2   SELA  PWL2  PWL2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMG1N
XMG2P GN2   SELA  PON2  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMG1P
XMH2P GP2   SELB  NWH2  NWH2 sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMH1P
XMH2N GP2   SELB  PONB2 VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ as XMH1N

* ---------------------------------------------------------------------------
* Switch p-well bias
* ---------------------------------------------------------------------------
* The switch NMOS sit in a p-well of their own (BN), held at VMID while
* enabled. With the p-well on VSS the regular-Vt switches leave a dead band
* around VMID at ss, 1.62 V and -40 C, and the detector reads 10 % high.
* Without supply both ties are off and BN floats below the lower pin.
XMT1  VMID  PON1  BNT   BN   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off once PON1 falls, carries only well leakage
XMT2  BNT   PON2  BN    BN   sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off once PON2 falls
XCBN  BN    VSS   sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 0.1 pF holds BN within 15 mV against the swing on RX

* ---------------------------------------------------------------------------
* Rectifier switches and the matched reference switch
* ---------------------------------------------------------------------------
* RX follows the higher pin, RXR follows the pins' own midpoint through an
* always-on copy. The reference is the tank common mode, not VMID, because at
* Q 100 the weak drivers let the common mode sit 20 mV off VMID.
XRM1  LC1   PMID  VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm; more would slow the VREF path against VDET
XRM2  LC2   PMID  VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ matched to XRM1
XMS1N LC1   GN1   RX    BN   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the crossing, where the PMOS is weakest at 1.62 V
XMS1P LC1   GP1   RX    NWH1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the top of the swing; L 0.15, as a longer PMOS has a higher Vt
XMS2N LC2   GN2   RX    BN   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMS1N
XMS2P LC2   GP2   RX    NWH2 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same as XMS1P
XMS3N PMID  PON1  RXR   BN   sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on while powered, copies the switch resistance
XMS3P PMID  PONB1 RXR   NWH1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ on while powered, copies the switch resistance

* ---------------------------------------------------------------------------
* Isolated wells
* ---------------------------------------------------------------------------
* One deep n-well for each pin, on that pin's NWH. Pin 1's holds the BN and
* PWL1 p-wells, pin 2's holds PWL2. Diodes in metres, wells estimated beside.
XDBN   BN    NWH1 sky130_fd_pr__model__parasitic__diode_pw2dn area=120e-12 perim=44e-6 $ 10 um by 12 um well
XDPW1  PWL1  NWH1 sky130_fd_pr__model__parasitic__diode_pw2dn area=16e-12  perim=16e-6 $ 4 um by 4 um well
XDSUB1 VSS   NWH1 sky130_fd_pr__model__parasitic__diode_ps2dn area=300e-12 perim=70e-6 $ deep n-well 15 um by 20 um
XDPW2  PWL2  NWH2 sky130_fd_pr__model__parasitic__diode_pw2dn area=16e-12  perim=16e-6 $ as XDPW1
XDSUB2 VSS   NWH2 sky130_fd_pr__model__parasitic__diode_ps2dn area=64e-12  perim=32e-6 $ deep n-well 8 um by 8 um
CwBN   BN    NWH1 48f $ estimated, 0.4 fF/um2
CwPW1  PWL1  NWH1 7f
CwDN1  NWH1  VSS  30f $ estimated, 0.1 fF/um2
CwPW2  PWL2  NWH2 7f
CwDN2  NWH2  VSS  7f

* estimated wire loads
CwRX   RX    VSS  10f
CwGN1  GN1   VSS  3f
CwGP1  GP1   VSS  3f
CwGN2  GN2   VSS  3f
CwGP2  GP2   VSS  3f

* ---------------------------------------------------------------------------
* Two-pole filters, detector and reference
* ---------------------------------------------------------------------------
* The second resistor is four times the first so that it loads F1 little.
XR1   RX    F1    VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ 500 kohm, 4 pF gives 2 us
XC1   F1    VSS   sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ 4 pF
XR2   F1    VDET  VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 Mohm, 1 pF gives 2 us
XC2   VDET  VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF
XR3   RXR   F2    VSS sky130_fd_pr__res_high_po w=0.35 l=500 $ matched to XR1
XC3   F2    VSS   sky130_fd_pr__cap_mim_m3_1 w=44 l=44 $ matched to XC1
XR4   F2    VREF  VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ matched to XR2
XC4   VREF  VSS   sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matched to XC2

.ends escdrv_rect
