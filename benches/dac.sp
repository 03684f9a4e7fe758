* ---------------------------------------------------------------------------
* dac.sp : DAC code sweep into the driver input diodes
* ---------------------------------------------------------------------------
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/escdrv_bias.sp
.include ../circuits/escdrv_dac_array.sp
.include ../circuits/escdrv_dac.sp
.include ../circuits/escdrv_gmdrv.sp
.param vdd=1.8
* Steps are read to 0.02 %, so the operating points are solved tightly.
.option reltol=1e-4

.include escdrv_dac_load.sp
XDAC vdd 0 en d0 d1 d2 e0 e1 e2 e3 f0 f1 f2 f3 f4 f5 f6 ibdac ita itb escdrv_dac

.control
set num_threads=1
dc VCODE 16 127 1
let ia = i(VMA)
let ib = i(VMB)
* per-code currents for the datasheet plot, in the run folder
wrdata dac_codes.dat ia ib
let n = length(ia)
let stepa = 100 * (ia[1,n-1] / ia[0,n-2] - 1)
let stepb = 100 * (ib[1,n-1] / ib[0,n-2] - 1)
let lo = vecmin(stepa)
let hi = vecmax(stepa)
if vecmin(stepb) < lo
  let lo = vecmin(stepb)
end
if vecmax(stepb) > hi
  let hi = vecmax(stepb)
end
let vmax = vecmax(v(da))
let vmin = vecmin(v(da))
echo "step_min_pct = $&lo"
echo "step_max_pct = $&hi"
echo "v_diode_min = $&vmin"
echo "v_diode_max = $&vmax"

* leakage of every unit off, against a unit at code 16
let i16 = 1e6 * ia[0]
echo "i16_ua = $&i16"
let first_a = ia[0]
let first_b = ib[0]
set unit_a = "$&first_a"
set unit_b = "$&first_b"
alter VCODE dc = 0
op
let leak_a = 100 * 16 * abs(i(VMA)) / (255 * $unit_a)
let leak_b = 100 * 16 * abs(i(VMB)) / (255 * $unit_b)
let leak = leak_a
if leak_b > leak
  let leak = leak_b
end
echo "off_leak_pct = $&leak"
.endc
.end
