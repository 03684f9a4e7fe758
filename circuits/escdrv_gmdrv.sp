* ---------------------------------------------------------------------------
* escdrv_gmdrv.sp : current-limited Gm driver of nine slices
* ---------------------------------------------------------------------------
* ---------------------------------------------------------------------------
* Tail current input
* ---------------------------------------------------------------------------
* The DAC output sees only this diode, so the DAC bench loads each output
* with it alone.
.subckt escdrv_gmdrv_input VSS ITAIL ITX
XMT1     ITX    ITAIL  VSS    VSS  sky130_fd_pr__nfet_01v8      w=240  l=2     ad=69.6 as=69.6 pd=480.58 ps=480.58        $ wide, so the tail keeps 0.15 V at 250 uA, slow corner
XMT2     ITAIL  ITAIL  ITX    VSS  sky130_fd_pr__nfet_01v8_lvt  w=80   l=0.5   ad=23.2 as=23.2 pd=160.58 ps=160.58    m=4 $ 5 times the W/L of XMT1
.ends escdrv_gmdrv_input

.subckt escdrv_gmdrv VDD VSS EN INP INN OUT ITAIL E0 E1 E2 E3 NWH PWL PON PONB

* ---------------------------------------------------------------------------
* Slice enables
* ---------------------------------------------------------------------------
XLN0     enb    EN     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLP0     enb    EN     VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLN1     ena    enb    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLP1     ena    enb    VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic

* E0 and EN
XLA1     off1   E0     VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLB1     off1   ena    VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLC1     off1   E0     nand1  VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLD1     nand1  ena    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLE1     on1    off1   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLF1     on1    off1   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic

* E1 and EN
XLA2     off2   E1     VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLB2     off2   ena    VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLC2     off2   E1     nand2  VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLD2     nand2  ena    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLE2     on2    off2   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLF2     on2    off2   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic

* E2 and EN
XLA3     off3   E2     VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLB3     off3   ena    VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLC3     off3   E2     nand3  VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLD3     nand3  ena    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLE3     on3    off3   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLF3     on3    off3   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic

* E3 and EN
XLA4     off4   E3     VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLB4     off4   ena    VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLC4     off4   E3     nand4  VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLD4     nand4  ena    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLE4     on4    off4   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLF4     on4    off4   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic

* ---------------------------------------------------------------------------
* Tail mirror
* ---------------------------------------------------------------------------
* ITAIL is mirrored 1:1 into the shared tail. Both sides are self-cascoded, so
* the lower devices see nearly the same drain voltage as the tail node moves.
XINPUT   VSS    ITAIL  itx    escdrv_gmdrv_input
XMT3     tx     ITAIL  VSS    VSS  sky130_fd_pr__nfet_01v8      w=240  l=2     ad=69.6 as=69.6 pd=480.58 ps=480.58        $ 1:1 copy of XMT1
XMT4     tail   ITAIL  tx     VSS  sky130_fd_pr__nfet_01v8_lvt  w=80   l=0.5   ad=23.2 as=23.2 pd=160.58 ps=160.58    m=4 $ 1:1 copy of XMT2


* ---------------------------------------------------------------------------
* Input pairs
* ---------------------------------------------------------------------------
* Every slice drains into the two shared mirrors below, so the limit is
* B ITAIL whichever slices conduct. A slice is switched in its common source,
* where the switch only degenerates the pair, and its gates sit on INP and INN
* without a switch, so no slice device has a source or drain on a pin.

* always-on slice
XM1_0    a1     INP    s_0    VSS  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.25  ad=5.8 as=5.8 pd=40.58 ps=40.58      $ weak inversion near lock, V0 near 2nUT
XM2_0    a2     INN    s_0    VSS  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.25  ad=5.8 as=5.8 pd=40.58 ps=40.58      $ matches XM1_0
XMS_0    s_0    ena    tail   VSS  sky130_fd_pr__nfet_01v8      w=12    l=0.25  ad=3.48 as=3.48 pd=24.58 ps=24.58      $ about 250 ohm, a tenth of 1/gm at full scale

* slice on E0
XM1_1    a1     INP    s_1    VSS  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.25  ad=5.8 as=5.8 pd=40.58 ps=40.58      $ as XM1_0
XM2_1    a2     INN    s_1    VSS  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.25  ad=5.8 as=5.8 pd=40.58 ps=40.58      $ as XM2_0
XMS_1    s_1    on1    tail   VSS  sky130_fd_pr__nfet_01v8      w=12    l=0.25  ad=3.48 as=3.48 pd=24.58 ps=24.58      $ as XMS_0

* slice on E1
XM1_2    a1     INP    s_2    VSS  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.25  ad=5.8 as=5.8 pd=40.58 ps=40.58      $ as XM1_0
XM2_2    a2     INN    s_2    VSS  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.25  ad=5.8 as=5.8 pd=40.58 ps=40.58      $ as XM2_0
XMS_2    s_2    on2    tail   VSS  sky130_fd_pr__nfet_01v8      w=12    l=0.25  ad=3.48 as=3.48 pd=24.58 ps=24.58      $ as XMS_0

* two slices on E2
XM1_3    a1     INP    s_3    VSS  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.25  ad=5.8 as=5.8 pd=40.58 ps=40.58  m=2 $ as XM1_0
XM2_3    a2     INN    s_3    VSS  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.25  ad=5.8 as=5.8 pd=40.58 ps=40.58  m=2 $ as XM2_0
XMS_3    s_3    on3    tail   VSS  sky130_fd_pr__nfet_01v8      w=12    l=0.25  ad=3.48 as=3.48 pd=24.58 ps=24.58  m=2 $ as XMS_0

* four slices on E3
XM1_4    a1     INP    s_4    VSS  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.25  ad=5.8 as=5.8 pd=40.58 ps=40.58  m=4 $ as XM1_0
XM2_4    a2     INN    s_4    VSS  sky130_fd_pr__nfet_01v8_lvt  w=20    l=0.25  ad=5.8 as=5.8 pd=40.58 ps=40.58  m=4 $ as XM2_0
XMS_4    s_4    on4    tail   VSS  sky130_fd_pr__nfet_01v8      w=12    l=0.25  ad=3.48 as=3.48 pd=24.58 ps=24.58  m=4 $ as XMS_0

* ---------------------------------------------------------------------------
* Shared mirrors
* ---------------------------------------------------------------------------
* Low-voltage cascodes with the diode on the cascode drain, so diode and copy
* run at one drain voltage. Output units are twice the diode, B = 2.
XMP1     x1     a1     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=36    l=0.5   ad=10.44 as=10.44 pd=72.58 ps=72.58      $ VSG near 0.8 V at 250 uA, slow corner, so a1 clears the pair
XMC1     a1     vcasp  x1     VDD  sky130_fd_pr__pfet_01v8_lvt  w=70    l=0.35  ad=20.3 as=20.3 pd=140.58 ps=140.58      $ narrow, it sits in triode on a1 near lock
XMP2     x2     a2     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=36    l=0.5   ad=10.44 as=10.44 pd=72.58 ps=72.58      $ as XMP1
XMC2     d2     vcasp  x2     VDD  sky130_fd_pr__pfet_01v8_lvt  w=70    l=0.35  ad=20.3 as=20.3 pd=140.58 ps=140.58      $ as XMC1
XMR2     a2     PONB   d2     VDD  sky130_fd_pr__pfet_01v8      w=100   l=0.15  ad=29.0 as=29.0 pd=200.58 ps=200.58      $ replica of XMSP at half its current, so XMC2 sees the drain voltage of XMC4
XMP3     x3     a1     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=36    l=0.5   ad=10.44 as=10.44 pd=72.58 ps=72.58      $ 1:1 copy of the INP side
XMC3     a3     vcasp  x3     VDD  sky130_fd_pr__pfet_01v8_lvt  w=70    l=0.35  ad=20.3 as=20.3 pd=140.58 ps=140.58      $ as XMC1
XMN3     y3     a3     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  w=18    l=0.5   ad=5.22 as=5.22 pd=36.58 ps=36.58      $ VGS near 0.7 V at 250 uA
XMD3     a3     vcasn  y3     VSS  sky130_fd_pr__nfet_01v8_lvt  w=200   l=0.25  ad=58.0 as=58.0 pd=400.58 ps=400.58      $ Vdsat near 0.1 V at full scale
XMP4     x4     a2     VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=36    l=0.5   ad=10.44 as=10.44 pd=72.58 ps=72.58  m=2 $ two units, B = 2
XMC4     xp     vcasp  x4     VDD  sky130_fd_pr__pfet_01v8_lvt  w=120   l=0.35  ad=34.8 as=34.8 pd=240.58 ps=240.58  m=2 $ wider than XMC2, keeps saturated near the top of the swing
XMN4     y4     a3     VSS    VSS  sky130_fd_pr__nfet_01v8_lvt  w=18    l=0.5   ad=5.22 as=5.22 pd=36.58 ps=36.58  m=2 $ two units, B = 2
XMD4     xn     vcasn  y4     VSS  sky130_fd_pr__nfet_01v8_lvt  w=200   l=0.25  ad=58.0 as=58.0 pd=400.58 ps=400.58  m=2 $ two units

* cascode gates
XMBP     vcasp  vcasp  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.42  l=4.2   ad=0.122 as=0.122 pd=1.42 ps=1.42      $ vcasp about 0.83 V below VDD at 0.4 uA
XRBP     vcasp  VSS    VSS         sky130_fd_pr__res_high_po      w=0.35 l=2700 $ 2.5 Mohm, 0.4 uA
XMBN     vcasn  vcasn  VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=3.15  ad=0.122 as=0.122 pd=1.42 ps=1.42      $ vcasn about 0.72 V at 0.4 uA
XRBN     VDD    vcasn  VSS         sky130_fd_pr__res_high_po      w=0.35 l=2700 $ 2.5 Mohm, 0.4 uA
XCBP     vcasp  VDD                sky130_fd_pr__cap_mim_m3_1     w=15   l=15   $ 0.45 pF, filters the gate coupling
XCBN     vcasn  VSS                sky130_fd_pr__cap_mim_m3_1     w=15   l=15   $ as XCBP

* disabled
XMU1     a1     ena    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58      $ minimum, holds the mirrors off
XMU2     a2     ena    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58      $ minimum, holds the mirrors off
XMU3     a3     enb    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5   l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58      $ minimum, holds the mirrors off

* ---------------------------------------------------------------------------
* Pin switches
* ---------------------------------------------------------------------------
* The only devices on OUT. Supplied, PONB and PON hold them on. Without supply
* their gates and wells follow the pin (escdrv_pinwell), so neither conducts
* and no mirror junction sees the pin. Both have a regular threshold, because
* a low-threshold switch conducts while its gate is still a few hundred mV off
* the pin.
XMSP     OUT    PONB   xp     NWH  sky130_fd_pr__pfet_01v8      w=320   l=0.25  ad=92.8 as=92.8 pd=640.58 ps=640.58      $ about 100 ohm with the pin at 1.14 V, slow corner
XMSN     OUT    PON    xn     PWL  sky130_fd_pr__nfet_01v8      w=40    l=0.25  ad=11.6 as=11.6 pd=80.58 ps=80.58      $ about 60 ohm, isolated p-well
XDPW     PWL    NWH    sky130_fd_pr__model__parasitic__diode_pw2dn  area=80e-12 perim=36e-6  $ p-well of XMSN, 8 um by 10 um
XDSUB    VSS    NWH    sky130_fd_pr__model__parasitic__diode_ps2dn  area=180e-12 perim=54e-6  $ deep n-well 12 um by 15 um
CwPW     PWL    NWH    35f                                                                    $ estimated, 0.4 fF/um2
CwDN     NWH    VSS    20f                                                                    $ estimated, 0.1 fF/um2

* estimated wire loads
Cwa1     a1     VSS    60f
Cwa2     a2     VSS    60f
Cwtail   tail   VSS    40f

.ends escdrv_gmdrv
