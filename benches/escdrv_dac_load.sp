* ---------------------------------------------------------------------------
* escdrv_dac_load.sp : bias, code source and loads of the DAC
* ---------------------------------------------------------------------------
* Shared by the dac and dacref_loop benches and the model's block simulation.
* Each deck places its own DAC as XDAC, so the guesses below find its nodes.

VDD vdd 0 {vdd}
IREF vdd iref 1u
RREF vdd iref 100Meg
XBIAS vdd 0 iref ibdac nc_ref nc_rect nc_wcmp escdrv_bias
VEN en_src 0 {vdd}
REN en_src en 1k

* ---------------------------------------------------------------------------
* Code source
* ---------------------------------------------------------------------------
* VCODE is swept; each logic input follows the coding table through 1 kohm.
VCODE code 0 16
.func bit(x,k) {floor(x/2**k) - 2*floor(x/2**(k+1))}
.func seg(x) {floor((x+0.25)/16)}
.func off(x) {floor(x+0.25) - 16*seg(x)}
.func fval(x) {off(x) * (seg(x) < 3 ? 1 : seg(x) < 5 ? 2 : seg(x) < 7 ? 4 : 8)}
BD0 d0s 0 V = {vdd} * (seg(v(code)) >= 2 ? 1 : 0)
BD1 d1s 0 V = {vdd} * (seg(v(code)) >= 4 ? 1 : 0)
BD2 d2s 0 V = {vdd} * (seg(v(code)) >= 6 ? 1 : 0)
BE0 e0s 0 V = {vdd} * (seg(v(code)) >= 1 ? 1 : 0)
BE1 e1s 0 V = {vdd} * (seg(v(code)) >= 3 ? 1 : 0)
BE2 e2s 0 V = {vdd} * (seg(v(code)) >= 5 ? 1 : 0)
BE3 e3s 0 V = {vdd} * (seg(v(code)) >= 7 ? 1 : 0)
BF0 f0s 0 V = {vdd} * bit(fval(v(code)), 0)
BF1 f1s 0 V = {vdd} * bit(fval(v(code)), 1)
BF2 f2s 0 V = {vdd} * bit(fval(v(code)), 2)
BF3 f3s 0 V = {vdd} * bit(fval(v(code)), 3)
BF4 f4s 0 V = {vdd} * bit(fval(v(code)), 4)
BF5 f5s 0 V = {vdd} * bit(fval(v(code)), 5)
BF6 f6s 0 V = {vdd} * bit(fval(v(code)), 6)
RD0 d0s d0 1k
RD1 d1s d1 1k
RD2 d2s d2 1k
RE0 e0s e0 1k
RE1 e1s e1 1k
RE2 e2s e2 1k
RE3 e3s e3 1k
RF0 f0s f0 1k
RF1 f1s f1 1k
RF2 f2s f2 1k
RF3 f3s f3 1k
RF4 f4s f4 1k
RF5 f5s f5 1k
RF6 f6s f6 1k

* ---------------------------------------------------------------------------
* Driver inputs
* ---------------------------------------------------------------------------
* Each output sees only the tail current diode of its driver.
VMA ita da 0
VMB itb db 0
XINA 0 da txa escdrv_gmdrv_input
XINB 0 db txb escdrv_gmdrv_input

* Under signoff's HSPICE compatibility every point of a dc sweep is solved
* from scratch. These guesses, the bias nodes at code 16 and slow, let that
* solution converge mostly without gmin stepping; they are released before it
* converges. The reference amplifier's loop needs them within about 20 mV of
* the solution at slow, so they are taken there, where the sweep is hardest.
* AREF is set 30 mV below its slow value, which lets the hot corner converge
* without gmin stepping too.
.nodeset v(xdac.xopen.vgp)=0.777 v(ibdac)=0.776 v(xdac.xopen.vcas)=0.497 v(xdac.xopen.vu)=0.642
.nodeset v(xdac.xopen.aref)=1.180 v(da)=0.573 v(db)=0.573
.nodeset v(xdac.vr)=0.777 v(xdac.xopen.rz)=0.777 v(xdac.xopen.tail)=0.219 v(xdac.xopen.tailb)=0.217
.nodeset v(xdac.xopen.n3)=0.855 v(xdac.xopen.n4)=0.853 v(xdac.xopen.n5)=0.692
