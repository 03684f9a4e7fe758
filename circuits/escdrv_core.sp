* ---------------------------------------------------------------------------
* escdrv_core.sp : analog top of the coil driver
* ---------------------------------------------------------------------------

.subckt escdrv_core VDD VSS EN IREF VWREF T0 T1 T2 T3 T4
+ D0 D1 D2 E0 E1 E2 E3 F0 F1 F2 F3 F4 F5 F6 CMP_HI CMP_LO LC1 LC2

XBIAS VDD VSS IREF IB_DAC IB_REF IB_RECT IB_WCMP escdrv_bias

XDAC VDD VSS EN D0 D1 D2 E0 E1 E2 E3 F0 F1 F2 F3 F4 F5 F6 IB_DAC ITA ITB escdrv_dac

* pin wells
XPW1 VDD VSS EN LC1 NWH1 PWL1 PON1 PONB1 escdrv_pinwell
XPW2 VDD VSS EN LC2 NWH2 PWL2 PON2 PONB2 escdrv_pinwell

* drivers, cross-coupled on the tank
XGMA VDD VSS EN LC1 VMID LC2 ITA E0 E1 E2 E3 NWH2 PWL2 PON2 PONB2 escdrv_gmdrv
XGMB VDD VSS EN LC2 VMID LC1 ITB E0 E1 E2 E3 NWH1 PWL1 PON1 PONB1 escdrv_gmdrv

XREF VDD VSS IB_REF VMID VMID escdrv_refbuf

* detector
XRECT VDD VSS EN IB_RECT LC1 LC2 VDET VREF NWH1 PWL1 PON1 PONB1 NWH2 PWL2 PON2 PONB2 VMID escdrv_rect
XWCMP VDD VSS EN IB_WCMP VWREF T0 T1 T2 T3 T4 VDET VREF CMP_HI CMP_LO escdrv_wcmp

* estimated wire loads
CwLC1 LC1 VSS 300f
CwLC2 LC2 VSS 300f
CwVMID VMID VSS 500f
CwITA ITA VSS 200f
CwITB ITB VSS 200f

.ends escdrv_core
