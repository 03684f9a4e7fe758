* ---------------------------------------------------------------------------
* escdrv_rect.sp : full-wave amplitude rectifier with RC filter
* ---------------------------------------------------------------------------

.subckt escdrv_rect VDD VSS EN IBIAS LC1 LC2 VDET VREF
+ NWH1 PWL1 PON1 PONB1 NWH2 PWL2 PON2 PONB2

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
XMN6  SELB  SELA  VSS   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives two switch gates
XMP6  SELB  SELA  VDD   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the NMOS width

* ---------------------------------------------------------------------------
* Rectifier switches and the matched reference switch
* ---------------------------------------------------------------------------
* RX follows the higher pin, RXR follows the pins' own midpoint through an
* always-on copy. The reference is the tank common mode, not VMID, because at
* Q 100 the weak drivers let the common mode sit 20 mV off VMID.
XRM1  LC1   PMID  VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm, 2 Mohm across the tank costs 1.3 % of Q at Q 100
XRM2  LC2   PMID  VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ matched to XRM1
XMS1N LC1   SELA  RX    VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ on resistance small against the 500 kohm filter input
XMS1P LC1   SELB  RX    VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt conducts at VMID + 0.3 V from 1.62 V
XMS2N LC2   SELB  RX    VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as XMS1N
XMS2P LC2   SELA  RX    VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as XMS1P
XMS3N PMID  VDD   RXR   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ always on, copies the switch resistance
XMS3P PMID  VSS   RXR   VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ always on, copies the switch resistance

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
