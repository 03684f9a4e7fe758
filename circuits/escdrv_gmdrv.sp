* ---------------------------------------------------------------------------
* escdrv_gmdrv.sp : current-limited Gm driver of nine slices
* ---------------------------------------------------------------------------
* ---------------------------------------------------------------------------
* Tail current input
* ---------------------------------------------------------------------------
* The DAC output sees only this diode, so the DAC bench loads each output
* with it alone.
.subckt escdrv_gmdrv_input VSS ITAIL ITX
XMT1     ITX    ITAIL  VSS    VSS  sky130_fd_pr__nfet_01v8      w=80   l=2     ad=23.2 as=23.2 pd=160.58 ps=160.58        $ ITAIL under 1.0 V at 250 uA, slow corner
XMT2     ITAIL  ITAIL  ITX    VSS  sky130_fd_pr__nfet_01v8_lvt  w=80   l=0.5   ad=23.2 as=23.2 pd=160.58 ps=160.58    m=4 $ 16 times the W/L of XMT1
.ends escdrv_gmdrv_input

.subckt escdrv_gmdrv VDD VSS EN INP INN OUT ITAIL E0 E1 E2 E3 NWH PWL PON PONB

* ---------------------------------------------------------------------------
* Slice enables
* ---------------------------------------------------------------------------
XLN0     enb    EN     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLP0     enb    EN     VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLN1     en     enb    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLP1     en     enb    VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic

* E0 and EN
XLA1     off1   E0     VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLB1     off1   en     VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLC1     off1   E0     nand1  VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLD1     nand1  en     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLE1     on1    off1   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLF1     on1    off1   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic

* E1 and EN
XLA2     off2   E1     VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLB2     off2   en     VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLC2     off2   E1     nand2  VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLD2     nand2  en     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLE2     on2    off2   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLF2     on2    off2   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic

* E2 and EN
XLA3     off3   E2     VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLB3     off3   en     VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLC3     off3   E2     nand3  VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLD3     nand3  en     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLE3     on3    off3   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLF3     on3    off3   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic

* E3 and EN
XLA4     off4   E3     VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLB4     off4   en     VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic
XLC4     off4   E3     nand4  VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLD4     nand4  en     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLE4     on4    off4   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.65 l=0.15  ad=0.1885 as=0.1885 pd=1.88 ps=1.88        $ minimum logic
XLF4     on4    off4   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1.3  l=0.15  ad=0.377 as=0.377 pd=3.18 ps=3.18          $ minimum logic

* ---------------------------------------------------------------------------
* Tail mirror and cascode bias
* ---------------------------------------------------------------------------
* ITAIL is mirrored 1:1 into the shared tail. Both sides are self-cascoded, so
* the lower devices see nearly the same drain voltage as the tail node moves.
XINPUT   VSS    ITAIL  itx    escdrv_gmdrv_input
XMT3     tx     ITAIL  VSS    VSS  sky130_fd_pr__nfet_01v8      w=80   l=2     ad=23.2 as=23.2 pd=160.58 ps=160.58        $ 1:1 copy of XMT1
XMT4     tail   ITAIL  tx     VSS  sky130_fd_pr__nfet_01v8_lvt  w=80   l=0.5   ad=23.2 as=23.2 pd=160.58 ps=160.58    m=4 $ 1:1 copy of XMT2

* cascode gates
XMBP     vcasp  vcasp  VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=1    l=4     ad=0.29 as=0.29 pd=2.58 ps=2.58            $ vcasp about 0.83 V below VDD at 1 uA
XRBP     vcasp  VSS    VSS         sky130_fd_pr__res_high_po      w=0.35 l=1075 $ 1 Mohm, 1 uA
XMBN     vcasn  vcasn  VSS    VSS  sky130_fd_pr__nfet_01v8      w=1    l=3     ad=0.29 as=0.29 pd=2.58 ps=2.58            $ vcasn about 0.72 V at 1 uA
XRBN     VDD    vcasn  VSS         sky130_fd_pr__res_high_po      w=0.35 l=1075 $ 1 Mohm, 1 uA
XC1      vcasp  VDD                sky130_fd_pr__cap_mim_m3_1     w=15   l=15   $ 0.45 pF, filters the gate coupling
XC2      vcasn  VSS                sky130_fd_pr__cap_mim_m3_1     w=15   l=15   $ as XC1

* ---------------------------------------------------------------------------
* Input pair and mirror slices
* ---------------------------------------------------------------------------
* A slice is switched at its pair gates, so no switch stands in the tail
* current path. Every mirror is a low-voltage cascode with its diode on the
* cascode drain, so diode and copy run at nearly one drain voltage. The output
* mirrors have two units each, so I_M = 2 I_TAIL. A slice that is off also
* has its PMOS cascodes off, because the off low-threshold PMOS mirrors leak
* enough at 125 C to shift the limit at low codes.

* always-on slice
XM1_0    a1_0   gp_0   tail   VSS  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.5   ad=11.6 as=11.6 pd=80.58 ps=80.58          $ weak inversion near lock, V0 near 2nUT
XM2_0    a2_0   gn_0   tail   VSS  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.5   ad=11.6 as=11.6 pd=80.58 ps=80.58          $ matches XM1_0
XMS1_0   gp_0   en     INP    VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ input switch, pole far above 4 MHz
XMS2_0   gp_0   enb    INP    VDD  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ passes INP near VDD
XMS3_0   gn_0   en     INN    VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ as XMS1_0
XMS4_0   gn_0   enb    INN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ as XMS2_0
XMS5_0   gp_0   enb    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ minimum, holds the slice off
XMS6_0   gn_0   enb    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ minimum, holds the slice off
XMG1_0   vcp_0  en     vcasp  VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ minimum, cascode gate switch
XMG2_0   vcp_0  enb    vcasp  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.5  l=0.35  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ minimum, cascode gate switch
XMG3_0   vcp_0  en     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ minimum, turns the cascodes off
XMP1_0   x1_0   a1_0   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58          $ W/L 16 keeps the pair drain up at 28 uA
XMC1_0   a1_0   vcp_0  x1_0   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58            $ W/L 27, low VSG leaves XMP1_0 saturated
XMP2_0   x2_0   a2_0   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58          $ matches XMP1_0
XMC2_0   a2_0   vcp_0  x2_0   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58            $ matches XMC1_0
XMP3_0   x3_0   a1_0   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58          $ 1:1 copy of the INP side
XMC3_0   a3_0   vcp_0  x3_0   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58            $ matches XMC1_0
XMN3_0   y3_0   a3_0   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4.5  l=0.75  ad=1.305 as=1.305 pd=9.58 ps=9.58          $ narrow, so VGS clears the cascode source
XMD3_0   a3_0   vcasn  y3_0   VSS  sky130_fd_pr__nfet_01v8_lvt  w=14   l=0.75  ad=4.06 as=4.06 pd=28.58 ps=28.58          $ W/L 19, low VGS leaves XMN3_0 saturated
XMP4_0   x4_0   a2_0   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58      m=2 $ two units, B = 2
XMC4_0   OUT    vcp_0  x4_0   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58        m=2 $ two units
XMN4_0   y4_0   a3_0   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4.5  l=0.75  ad=1.305 as=1.305 pd=9.58 ps=9.58      m=2 $ two units, B = 2
XMD4_0   OUT    vcasn  y4_0   VSS  sky130_fd_pr__nfet_01v8_lvt  w=14   l=0.75  ad=4.06 as=4.06 pd=28.58 ps=28.58      m=2 $ two units
XMU1_0   a1_0   en     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ minimum, holds the slice off
XMU2_0   a2_0   en     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ minimum, holds the slice off
XMU3_0   a3_0   enb    VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ minimum, holds the slice off

* slice on E0
XM1_1    a1_1   gp_1   tail   VSS  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.5   ad=11.6 as=11.6 pd=80.58 ps=80.58          $ as XM1_0
XM2_1    a2_1   gn_1   tail   VSS  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.5   ad=11.6 as=11.6 pd=80.58 ps=80.58          $ as XM2_0
XMS1_1   gp_1   on1    INP    VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ as XMS1_0
XMS2_1   gp_1   off1   INP    VDD  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ as XMS2_0
XMS3_1   gn_1   on1    INN    VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ as XMS3_0
XMS4_1   gn_1   off1   INN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ as XMS4_0
XMS5_1   gp_1   off1   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMS5_0
XMS6_1   gn_1   off1   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMS6_0
XMG1_1   vcp_1  on1    vcasp  VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMG1_0
XMG2_1   vcp_1  off1   vcasp  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.5  l=0.35  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMG2_0
XMG3_1   vcp_1  on1    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMG3_0
XMP1_1   x1_1   a1_1   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58          $ as XMP1_0
XMC1_1   a1_1   vcp_1  x1_1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58            $ as XMC1_0
XMP2_1   x2_1   a2_1   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58          $ as XMP2_0
XMC2_1   a2_1   vcp_1  x2_1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58            $ as XMC2_0
XMP3_1   x3_1   a1_1   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58          $ as XMP3_0
XMC3_1   a3_1   vcp_1  x3_1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58            $ as XMC3_0
XMN3_1   y3_1   a3_1   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4.5  l=0.75  ad=1.305 as=1.305 pd=9.58 ps=9.58          $ as XMN3_0
XMD3_1   a3_1   vcasn  y3_1   VSS  sky130_fd_pr__nfet_01v8_lvt  w=14   l=0.75  ad=4.06 as=4.06 pd=28.58 ps=28.58          $ as XMD3_0
XMP4_1   x4_1   a2_1   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58      m=2 $ as XMP4_0
XMC4_1   OUT    vcp_1  x4_1   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58        m=2 $ as XMC4_0
XMN4_1   y4_1   a3_1   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4.5  l=0.75  ad=1.305 as=1.305 pd=9.58 ps=9.58      m=2 $ as XMN4_0
XMD4_1   OUT    vcasn  y4_1   VSS  sky130_fd_pr__nfet_01v8_lvt  w=14   l=0.75  ad=4.06 as=4.06 pd=28.58 ps=28.58      m=2 $ as XMD4_0
XMU1_1   a1_1   on1    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMU1_0
XMU2_1   a2_1   on1    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMU2_0
XMU3_1   a3_1   off1   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMU3_0

* slice on E1
XM1_2    a1_2   gp_2   tail   VSS  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.5   ad=11.6 as=11.6 pd=80.58 ps=80.58          $ as XM1_0
XM2_2    a2_2   gn_2   tail   VSS  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.5   ad=11.6 as=11.6 pd=80.58 ps=80.58          $ as XM2_0
XMS1_2   gp_2   on2    INP    VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ as XMS1_0
XMS2_2   gp_2   off2   INP    VDD  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ as XMS2_0
XMS3_2   gn_2   on2    INN    VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ as XMS3_0
XMS4_2   gn_2   off2   INN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58            $ as XMS4_0
XMS5_2   gp_2   off2   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMS5_0
XMS6_2   gn_2   off2   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMS6_0
XMG1_2   vcp_2  on2    vcasp  VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMG1_0
XMG2_2   vcp_2  off2   vcasp  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.5  l=0.35  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMG2_0
XMG3_2   vcp_2  on2    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMG3_0
XMP1_2   x1_2   a1_2   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58          $ as XMP1_0
XMC1_2   a1_2   vcp_2  x1_2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58            $ as XMC1_0
XMP2_2   x2_2   a2_2   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58          $ as XMP2_0
XMC2_2   a2_2   vcp_2  x2_2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58            $ as XMC2_0
XMP3_2   x3_2   a1_2   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58          $ as XMP3_0
XMC3_2   a3_2   vcp_2  x3_2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58            $ as XMC3_0
XMN3_2   y3_2   a3_2   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4.5  l=0.75  ad=1.305 as=1.305 pd=9.58 ps=9.58          $ as XMN3_0
XMD3_2   a3_2   vcasn  y3_2   VSS  sky130_fd_pr__nfet_01v8_lvt  w=14   l=0.75  ad=4.06 as=4.06 pd=28.58 ps=28.58          $ as XMD3_0
XMP4_2   x4_2   a2_2   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58      m=2 $ as XMP4_0
XMC4_2   OUT    vcp_2  x4_2   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58        m=2 $ as XMC4_0
XMN4_2   y4_2   a3_2   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4.5  l=0.75  ad=1.305 as=1.305 pd=9.58 ps=9.58      m=2 $ as XMN4_0
XMD4_2   OUT    vcasn  y4_2   VSS  sky130_fd_pr__nfet_01v8_lvt  w=14   l=0.75  ad=4.06 as=4.06 pd=28.58 ps=28.58      m=2 $ as XMD4_0
XMU1_2   a1_2   on2    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMU1_0
XMU2_2   a2_2   on2    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMU2_0
XMU3_2   a3_2   off2   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMU3_0

* two slices on E2
XM1_3    a1_3   gp_3   tail   VSS  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.5   ad=11.6 as=11.6 pd=80.58 ps=80.58      m=2 $ as XM1_0
XM2_3    a2_3   gn_3   tail   VSS  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.5   ad=11.6 as=11.6 pd=80.58 ps=80.58      m=2 $ as XM2_0
XMS1_3   gp_3   on3    INP    VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58        m=2 $ as XMS1_0
XMS2_3   gp_3   off3   INP    VDD  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58        m=2 $ as XMS2_0
XMS3_3   gn_3   on3    INN    VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58        m=2 $ as XMS3_0
XMS4_3   gn_3   off3   INN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58        m=2 $ as XMS4_0
XMS5_3   gp_3   off3   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMS5_0
XMS6_3   gn_3   off3   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMS6_0
XMG1_3   vcp_3  on3    vcasp  VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMG1_0
XMG2_3   vcp_3  off3   vcasp  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.5  l=0.35  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMG2_0
XMG3_3   vcp_3  on3    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMG3_0
XMP1_3   x1_3   a1_3   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58      m=2 $ as XMP1_0
XMC1_3   a1_3   vcp_3  x1_3   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58        m=2 $ as XMC1_0
XMP2_3   x2_3   a2_3   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58      m=2 $ as XMP2_0
XMC2_3   a2_3   vcp_3  x2_3   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58        m=2 $ as XMC2_0
XMP3_3   x3_3   a1_3   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58      m=2 $ as XMP3_0
XMC3_3   a3_3   vcp_3  x3_3   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58        m=2 $ as XMC3_0
XMN3_3   y3_3   a3_3   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4.5  l=0.75  ad=1.305 as=1.305 pd=9.58 ps=9.58      m=2 $ as XMN3_0
XMD3_3   a3_3   vcasn  y3_3   VSS  sky130_fd_pr__nfet_01v8_lvt  w=14   l=0.75  ad=4.06 as=4.06 pd=28.58 ps=28.58      m=2 $ as XMD3_0
XMP4_3   x4_3   a2_3   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58      m=4 $ as XMP4_0
XMC4_3   OUT    vcp_3  x4_3   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58        m=4 $ as XMC4_0
XMN4_3   y4_3   a3_3   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4.5  l=0.75  ad=1.305 as=1.305 pd=9.58 ps=9.58      m=4 $ as XMN4_0
XMD4_3   OUT    vcasn  y4_3   VSS  sky130_fd_pr__nfet_01v8_lvt  w=14   l=0.75  ad=4.06 as=4.06 pd=28.58 ps=28.58      m=4 $ as XMD4_0
XMU1_3   a1_3   on3    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMU1_0
XMU2_3   a2_3   on3    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMU2_0
XMU3_3   a3_3   off3   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMU3_0

* four slices on E3
XM1_4    a1_4   gp_4   tail   VSS  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.5   ad=11.6 as=11.6 pd=80.58 ps=80.58      m=4 $ as XM1_0
XM2_4    a2_4   gn_4   tail   VSS  sky130_fd_pr__nfet_01v8_lvt  w=40   l=0.5   ad=11.6 as=11.6 pd=80.58 ps=80.58      m=4 $ as XM2_0
XMS1_4   gp_4   on4    INP    VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58        m=4 $ as XMS1_0
XMS2_4   gp_4   off4   INP    VDD  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58        m=4 $ as XMS2_0
XMS3_4   gn_4   on4    INN    VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58        m=4 $ as XMS3_0
XMS4_4   gn_4   off4   INN    VDD  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58 as=0.58 pd=4.58 ps=4.58        m=4 $ as XMS4_0
XMS5_4   gp_4   off4   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMS5_0
XMS6_4   gn_4   off4   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMS6_0
XMG1_4   vcp_4  on4    vcasp  VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMG1_0
XMG2_4   vcp_4  off4   vcasp  VDD  sky130_fd_pr__pfet_01v8_lvt  w=0.5  l=0.35  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMG2_0
XMG3_4   vcp_4  on4    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMG3_0
XMP1_4   x1_4   a1_4   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58      m=4 $ as XMP1_0
XMC1_4   a1_4   vcp_4  x1_4   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58        m=4 $ as XMC1_0
XMP2_4   x2_4   a2_4   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58      m=4 $ as XMP2_0
XMC2_4   a2_4   vcp_4  x2_4   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58        m=4 $ as XMC2_0
XMP3_4   x3_4   a1_4   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58      m=4 $ as XMP3_0
XMC3_4   a3_4   vcp_4  x3_4   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58        m=4 $ as XMC3_0
XMN3_4   y3_4   a3_4   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4.5  l=0.75  ad=1.305 as=1.305 pd=9.58 ps=9.58      m=4 $ as XMN3_0
XMD3_4   a3_4   vcasn  y3_4   VSS  sky130_fd_pr__nfet_01v8_lvt  w=14   l=0.75  ad=4.06 as=4.06 pd=28.58 ps=28.58      m=4 $ as XMD3_0
XMP4_4   x4_4   a2_4   VDD    VDD  sky130_fd_pr__pfet_01v8_lvt  w=12   l=0.75  ad=3.48 as=3.48 pd=24.58 ps=24.58      m=8 $ as XMP4_0
XMC4_4   OUT    vcp_4  x4_4   VDD  sky130_fd_pr__pfet_01v8_lvt  w=20   l=0.75  ad=5.8 as=5.8 pd=40.58 ps=40.58        m=8 $ as XMC4_0
XMN4_4   y4_4   a3_4   VSS    VSS  sky130_fd_pr__nfet_01v8      w=4.5  l=0.75  ad=1.305 as=1.305 pd=9.58 ps=9.58      m=8 $ as XMN4_0
XMD4_4   OUT    vcasn  y4_4   VSS  sky130_fd_pr__nfet_01v8_lvt  w=14   l=0.75  ad=4.06 as=4.06 pd=28.58 ps=28.58      m=8 $ as XMD4_0
XMU1_4   a1_4   on4    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMU1_0
XMU2_4   a2_4   on4    VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMU2_0
XMU3_4   a3_4   off4   VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.5  l=0.15  ad=0.145 as=0.145 pd=1.58 ps=1.58          $ as XMU3_0

.ends escdrv_gmdrv
