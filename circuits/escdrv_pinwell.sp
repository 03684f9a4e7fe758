* ---------------------------------------------------------------------------
* escdrv_pinwell.sp : well and gate control of the tank pins
* ---------------------------------------------------------------------------

.subckt escdrv_pinwell VDD VSS EN PIN NWH PWL PON PONB

* ---------------------------------------------------------------------------
* Pin enable
* ---------------------------------------------------------------------------
* PON sits at VDD while the chip is supplied and enabled, and at PWL
* otherwise. PONB is its complement between VSS and NWH. Neither draws static
* current. PON follows EN rather than VDD alone, because a pin above an open
* VDD leaks it up to 0.9 V at fast, where no threshold separates it from
* 1.62 V at slow, and EN of an unsupplied chip is low.
XMEI     ENB    EN     VSS    VSS  sky130_fd_pr__nfet_01v8      w=0.42 l=0.15  ad=0.12 as=0.12 pd=1.42 ps=1.42            $ minimum logic
XMEP     ENB    EN     VDD    VDD  sky130_fd_pr__pfet_01v8      w=0.84 l=0.15  ad=0.24 as=0.24 pd=2.26 ps=2.26            $ minimum logic
XMPON    PON    ENB    VDD    VDD  sky130_fd_pr__pfet_01v8      w=4    l=0.5   ad=1.16 as=1.16 pd=8.58 ps=8.58            $ L 0.5 for little leakage
XMPOFF   PON    PONB   PWL    PWL  sky130_fd_pr__nfet_01v8      w=0.42 l=1     ad=0.12 as=0.12 pd=1.42 ps=1.42            $ a twentieth of XMPON, which wins when EN rises, and holds PON near PWL without supply
XMPDIS   PON    ENB    PWL    PWL  sky130_fd_pr__nfet_01v8      w=0.42 l=1     ad=0.12 as=0.12 pd=1.42 ps=1.42            $ clears the latch while EN is low
XMBON    PONB   PON    VSS    VSS  sky130_fd_pr__nfet_01v8      w=2    l=0.5   ad=0.58 as=0.58 pd=4.58 ps=4.58            $ holds PONB at VSS against pin coupling, L 0.5 for little leakage
XMBOFF   PONB   PON    NWH    NWH  sky130_fd_pr__pfet_01v8      w=1    l=0.5   ad=0.29 as=0.29 pd=2.58 ps=2.58            $ a sixth of XMBON, which wins when EN rises, and within tens of mV of NWH without supply

* ---------------------------------------------------------------------------
* High well, VDD when supplied and PIN above it without supply
* ---------------------------------------------------------------------------
* Each pin has its own wells, so no tie can join the two pins. The tie to a
* rail is gated from PIN and the tie to PIN from the rail, so the well takes
* whichever is beyond the other by a threshold. Closer in, the wells follow
* PIN through its own junctions. A tie gated from the other pin was tried and
* dropped, because it also closes with both pins high and then lifts the low
* well to the pins.
XMNW0    NWH    PIN    VDD    NWH  sky130_fd_pr__pfet_01v8      w=4    l=0.25  ad=1.16 as=1.16 pd=8.58 ps=8.58            $ to VDD while PIN is a threshold below it, so it never charges a floating VDD
XMNW1    NWH    VDD    PIN    NWH  sky130_fd_pr__pfet_01v8      w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58            $ PIN above VDD

* ---------------------------------------------------------------------------
* Low well, VSS when supplied and PIN below it without supply
* ---------------------------------------------------------------------------
XMPW0    PWL    PIN    VSS    PWL  sky130_fd_pr__nfet_01v8      w=4    l=0.25  ad=1.16 as=1.16 pd=8.58 ps=8.58            $ to VSS while PIN is a threshold above it
XMPW1    PWL    VSS    PIN    PWL  sky130_fd_pr__nfet_01v8      w=1    l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58            $ PIN below VSS

* ---------------------------------------------------------------------------
* Deep n-well under the low well
* ---------------------------------------------------------------------------
* The kit's well diodes are given in metres. In square microns their series
* resistance falls to picohms and ngspice resolves their current only in
* steps of about 30 uA, so the well capacitance is estimated beside them.
XDPW     PWL    NWH    sky130_fd_pr__model__parasitic__diode_pw2dn  area=150e-12 perim=50e-6  $ 10 um by 15 um well
XDSUB    VSS    NWH    sky130_fd_pr__model__parasitic__diode_ps2dn  area=300e-12 perim=70e-6  $ deep n-well 15 um by 20 um
CwPW     PWL    NWH    60f                                                                    $ estimated, 0.4 fF/um2
CwDN     NWH    VSS    40f                                                                    $ estimated, 0.1 fF/um2

.ends escdrv_pinwell
