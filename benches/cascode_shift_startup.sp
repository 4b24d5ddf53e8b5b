waktrim cascode gate level shifter start-up
*==============================================================================
* cascode_shift_startup.sp    VBC settling after PD falls
*==============================================================================
* VBC is read at every rising edge of the clock source after PD falls. The
* final value is the reading at the last edge, and the run fails unless the
* last 50 readings lie within 0.2 mV of it. shift_startup_cycles counts the
* edges until every later reading stays within 1 mV of the final value, and
* shift_error_mv is the final value less VBR + VTOP - VGR, the level that the
* shifter is meant to give.

.param vdd=1.2 dvdd=1.2

*------------------------------------------------------------------------------
* supplies, bias and the level shifter
*------------------------------------------------------------------------------
VAVDD   avdd  0     {vdd}
VDVDD   dvdd  0     {dvdd}
VREFP   vrefp 0     0.90
IREF    avdd  ibias 50u
VPD     pds   0     pwl(0 {dvdd} 10n {dvdd} 10.1n 0)
XPD1P   pdb   pds   dvdd  dvdd sg13_lv_pmos w=1u l=0.13u
XPD1N   pdb   pds   0     0    sg13_lv_nmos w=0.5u l=0.13u
XPD2P   pd    pdb   dvdd  dvdd sg13_lv_pmos w=2u l=0.13u
XPD2N   pd    pdb   0     0    sg13_lv_nmos w=1u l=0.13u
XBIAS   ibias pd vrefp vbn vbr vbd vbdc vtop vgr avdd 0 bias
XSHIFT  vtop vgr vbr ck pd vbc avdd 0 cascode_shift

* bias line wires
XWN     vbn   0     cparasitic c=200f
XWR     vbr   0     cparasitic c=200f
XWC     vbc   0     cparasitic c=200f
XWD     vbd   0     cparasitic c=200f
XWDC    vbdc  0     cparasitic c=200f

* gates of the 30 slices (cgg at tt times 30)
XLN     vbn   0     cparasitic c=7.0p
XLC     vbc   0     cparasitic c=6.4p
XLD     vbd   0     cparasitic c=11.6p
XLDC    vbdc  0     cparasitic c=1.3p

*------------------------------------------------------------------------------
* clock, rising edges at 0.97 ns + k x 2 ns
*------------------------------------------------------------------------------
VCKS    cks   0     pulse(0 {dvdd} 0.97n 30p 30p 0.97n 2n)
XCK1P   ck1   cks   dvdd  dvdd sg13_lv_pmos w=2u l=0.13u
XCK1N   ck1   cks   0     0    sg13_lv_nmos w=1u l=0.13u
XCK2P   ck    ck1   dvdd  dvdd sg13_lv_pmos w=6u l=0.13u
XCK2N   ck    ck1   0     0    sg13_lv_nmos w=3u l=0.13u

.control
set num_threads=1
save v(vbc) v(vbr) v(vtop) v(vgr) v(avdd)
tran 10p 1010n
rusage time
linearize

* readings at every edge after PD falls, 10 ps grid
let first = 5
let last = 504
let edges = last - first + 1
let reading = vector(edges)
let k = 0
while k < edges
  let index = (0.97e-9 + (first + k) * 2e-9) / 10e-12
  let reading[k] = v(vbc)[index]
  let k = k + 1
end
let final = reading[edges - 1]
let tail = reading[edges - 50, edges - 1]
let tail_spread = vecmax(abs(tail - final))

* last edge outside 1 mV, counted from PD falling
let settled_at = 0
let k = 0
while k < edges
  if abs(reading[k] - final) > 1e-3
    let settled_at = k + 1
  end
  let k = k + 1
end
if tail_spread > 0.2e-3
  let settled_at = 1e6
end

let final_v = final
let spread_uv = tail_spread * 1e6
let headroom_mv = (final - v(avdd)[0]) * 1000
* what VBC should reach, VBR + VTOP - VGR averaged over the last edge period
let ilast = (0.97e-9 + last * 2e-9) / 10e-12
let stacked = v(vbr)[ilast - 200, ilast] + v(vtop)[ilast - 200, ilast] - v(vgr)[ilast - 200, ilast]
let error_mv = (final - mean(stacked)) * 1000
let vbr_v = mean(v(vbr)[ilast - 200, ilast])
let shift_mv = mean(v(vtop)[ilast - 200, ilast] - v(vgr)[ilast - 200, ilast]) * 1000
echo "shift_startup_cycles = $&settled_at"
echo "shift_final_v = $&final_v"
echo "shift_final_spread_uv = $&spread_uv"
echo "shift_above_avdd_mv = $&headroom_mv"
echo "shift_error_mv = $&error_mv"
echo "shift_vbr_v = $&vbr_v"
echo "shift_mv = $&shift_mv"
.endc
.end
