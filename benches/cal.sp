waktrim cal, trim search in CAL mode and threshold at the found code
*==============================================================================
* cal.sp             CAL-mode trim search at trips 1 and 15, seeded offsets
*==============================================================================
.param vdd=1.2 dvdd=1.2
.param tclk=2n
.param vcm=0.70
.param search=1
.param x1=0 x15=0
.param ca1=0 cb1=0 ca15=0 cb15=0
.param sel1=0 sel15=0
.param tcode=1.2n

.include $ROOT/spice/front_end.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/trip_point.sp
.include $ROOT/benches/bias_fixture.sp

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd_pin 0 {dvdd}

* ladder and bias
XREF  t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+     vbn vbc vbd vbdc avdd 0 bias_fixture

* clock through the macro's root buffer, 30 ps edges through 50 ohm
VCLK  clks 0 pulse(0 {dvdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
RCLK  clks clk 50
XROOT clk dvdd_pin spine spine_b spine_d dvdd_pin 0 clock_buffer drive=4

* ------------------------------------------------------------------ search
* With search = 1, CAL is high, the inputs sit at the common mode, and the
* codes of both twins step from 0 to 15, one code every two sampling edges,
* and the second edge of each code is judged (edges 2, 4, ... 32). SEL picks
* the twin searched and holds from the operating point on, because a twin
* woken in the transient decided low for several cycles while its tail bias
* settled. A code changes 1.2 ns after the bench clock falls, after CK has
* fallen at the core (0.49 ns after the bench clock at tt, 0.83 ns at
* ss_cold), so the first latch has taken the previous decision. Judged on the
* first edge after a change made 0.9 ns after the bench clock fell, 0.5 ns
* later, the search at tt ended one code high (7.4 mV left at trip 1), and
* with the change 0.3 ns earlier it did not.
* With search = 0, CAL is low and every pin holds the code and input set by
* the parameters.
.param ta={3*tclk+tcode}
VA1C0  a1c0  0 pulse({dvdd*(1-search)*(ca1-2*floor(ca1/2))} {dvdd*search+dvdd*(1-search)*(ca1-2*floor(ca1/2))} {ta} 100p 100p {2*tclk-100p} {4*tclk})
VA1C1  a1c1  0 pulse({dvdd*(1-search)*(floor(ca1/2)-2*floor(ca1/4))} {dvdd*search+dvdd*(1-search)*(floor(ca1/2)-2*floor(ca1/4))} {ta+2*tclk} 100p 100p {4*tclk-100p} {8*tclk})
VA1C2  a1c2  0 pulse({dvdd*(1-search)*(floor(ca1/4)-2*floor(ca1/8))} {dvdd*search+dvdd*(1-search)*(floor(ca1/4)-2*floor(ca1/8))} {ta+6*tclk} 100p 100p {8*tclk-100p} {16*tclk})
VA1C3  a1c3  0 pulse({dvdd*(1-search)*floor(ca1/8)} {dvdd*search+dvdd*(1-search)*floor(ca1/8)} {ta+14*tclk} 100p 100p {16*tclk-100p} {32*tclk})
VB1C0  b1c0  0 pulse({dvdd*(1-search)*(cb1-2*floor(cb1/2))} {dvdd*search+dvdd*(1-search)*(cb1-2*floor(cb1/2))} {ta} 100p 100p {2*tclk-100p} {4*tclk})
VB1C1  b1c1  0 pulse({dvdd*(1-search)*(floor(cb1/2)-2*floor(cb1/4))} {dvdd*search+dvdd*(1-search)*(floor(cb1/2)-2*floor(cb1/4))} {ta+2*tclk} 100p 100p {4*tclk-100p} {8*tclk})
VB1C2  b1c2  0 pulse({dvdd*(1-search)*(floor(cb1/4)-2*floor(cb1/8))} {dvdd*search+dvdd*(1-search)*(floor(cb1/4)-2*floor(cb1/8))} {ta+6*tclk} 100p 100p {8*tclk-100p} {16*tclk})
VB1C3  b1c3  0 pulse({dvdd*(1-search)*floor(cb1/8)} {dvdd*search+dvdd*(1-search)*floor(cb1/8)} {ta+14*tclk} 100p 100p {16*tclk-100p} {32*tclk})
VA15C0 a15c0 0 pulse({dvdd*(1-search)*(ca15-2*floor(ca15/2))} {dvdd*search+dvdd*(1-search)*(ca15-2*floor(ca15/2))} {ta} 100p 100p {2*tclk-100p} {4*tclk})
VA15C1 a15c1 0 pulse({dvdd*(1-search)*(floor(ca15/2)-2*floor(ca15/4))} {dvdd*search+dvdd*(1-search)*(floor(ca15/2)-2*floor(ca15/4))} {ta+2*tclk} 100p 100p {4*tclk-100p} {8*tclk})
VA15C2 a15c2 0 pulse({dvdd*(1-search)*(floor(ca15/4)-2*floor(ca15/8))} {dvdd*search+dvdd*(1-search)*(floor(ca15/4)-2*floor(ca15/8))} {ta+6*tclk} 100p 100p {8*tclk-100p} {16*tclk})
VA15C3 a15c3 0 pulse({dvdd*(1-search)*floor(ca15/8)} {dvdd*search+dvdd*(1-search)*floor(ca15/8)} {ta+14*tclk} 100p 100p {16*tclk-100p} {32*tclk})
VB15C0 b15c0 0 pulse({dvdd*(1-search)*(cb15-2*floor(cb15/2))} {dvdd*search+dvdd*(1-search)*(cb15-2*floor(cb15/2))} {ta} 100p 100p {2*tclk-100p} {4*tclk})
VB15C1 b15c1 0 pulse({dvdd*(1-search)*(floor(cb15/2)-2*floor(cb15/4))} {dvdd*search+dvdd*(1-search)*(floor(cb15/2)-2*floor(cb15/4))} {ta+2*tclk} 100p 100p {4*tclk-100p} {8*tclk})
VB15C2 b15c2 0 pulse({dvdd*(1-search)*(floor(cb15/4)-2*floor(cb15/8))} {dvdd*search+dvdd*(1-search)*(floor(cb15/4)-2*floor(cb15/8))} {ta+6*tclk} 100p 100p {8*tclk-100p} {16*tclk})
VB15C3 b15c3 0 pulse({dvdd*(1-search)*floor(cb15/8)} {dvdd*search+dvdd*(1-search)*floor(cb15/8)} {ta+14*tclk} 100p 100p {16*tclk-100p} {32*tclk})

VSEL1  sel1  0 {dvdd*sel1}
VSEL15 sel15 0 {dvdd*sel15}
VCAL   cal   0 {dvdd*search}
VPD    pd    0 0

* inputs, 50 ohm per side, at the trip level plus x outside the search
VIN1P  in1p  0 {vcm+0.5*(1-search)*(-0.35+x1)}
VIN1M  in1m  0 {vcm-0.5*(1-search)*(-0.35+x1)}
VIN15P in15p 0 {vcm+0.5*(1-search)*(0.35+x15)}
VIN15M in15m 0 {vcm-0.5*(1-search)*(0.35+x15)}
RIN1P  in1p  vin1p  50
RIN1M  in1m  vin1m  50
RIN15P in15p vin15p 50
RIN15M in15m vin15m 50

* ------------------------------------------------------------------ trip points
XT1   vin1p vin1m t1 t15 spine sel1 pd cal a1c0 a1c1 a1c2 a1c3 b1c0 b1c1 b1c2
+     b1c3 d1 vbn vbc vbd vbdc avdd dvdd_pin 0 trip_point
XT15  vin15p vin15m t15 t1 spine sel15 pd cal a15c0 a15c1 a15c2 a15c3 b15c0
+     b15c1 b15c2 b15c3 d15 vbn vbc vbd vbdc avdd dvdd_pin 0 trip_point
XWS   spine 0 cparasitic c=12f
XCL1  d1  0 cparasitic c=10f
XCL15 d15 0 cparasitic c=10f

* run constants for the control block
VPT   ptclk 0 {tclk}
RPT   ptclk 0 1meg
VPV   pdvdd 0 {dvdd}
RPV   pdvdd 0 1meg

.options method=gear reltol=1e-4 klu
.save v(d1) v(d15) v(xt1.xa.ck) v(xt1.xb.ck) v(xt15.xa.ck) v(xt15.xb.ck)
+ v(xt1.xa.l1p) v(xt1.xa.l1m) v(xt1.xb.l1p) v(xt1.xb.l1m)
+ v(xt15.xa.l1p) v(xt15.xa.l1m) v(xt15.xb.l1p) v(xt15.xb.l1m) v(ptclk) v(pdvdd)

.control
set num_threads=1

* Seeded offsets, input-referred, as a threshold shift of the VIP device
* of pair A in each core. The shift is an instance parameter of the PSP
* device, so the cells stay as they are. A reset reloads the circuit and
* clears it, so it is set again before every run.
set seed_1a = 0.045
set seed_1b = 0.015
set seed_15a = -0.015
set seed_15b = -0.045

* The search runs from the operating point with search = 1.
echo "trip twin code decision" > cal_search.dat
echo "seed 1 a $seed_1a" > cal.par
echo "seed 1 b $seed_1b" >> cal.par
echo "seed 15 a $seed_15a" >> cal.par
echo "seed 15 b $seed_15b" >> cal.par

* The two searches differ only in SEL, which is altered in place, so the
* netlist is parsed once for both. A reset re-parses it (2 to 3.5 s) and
* clears the seeds. Every bisection run still starts after a reset, so that
* its first decision starts from a fresh operating point.
alter @n.xt1.xa.xfe.xcore_xmai.nsg13_lv_nmos[delvto] = $seed_1a
alter @n.xt1.xb.xfe.xcore_xmai.nsg13_lv_nmos[delvto] = $seed_1b
alter @n.xt15.xa.xfe.xcore_xmai.nsg13_lv_nmos[delvto] = $seed_15a
alter @n.xt15.xb.xfe.xcore_xmai.nsg13_lv_nmos[delvto] = $seed_15b

* The searches read DOUT only, and run at reltol 1e-3, which took 40% less
* CPU time and left every search decision as at 1e-4 (tt, ss_cold and
* ff_hot). The bisection reads the first latch near threshold and keeps 1e-4.
option reltol=1e-3

* search of twin A, DOUT of the judged edge read 2.25 periods after it
tran 20p 71n
let tclk = v(ptclk)[0]
let half = v(pdvdd)[0] / 2
meas tran tfirst when v(xt1.xa.ck)=$&half rise=1
let found1 = 16
let found15 = 16
let code = 0
while code < 16
  let tread = tfirst + (2 + 2 * code + 2.25) * tclk
  meas tran dout1 find v(d1) at=$&tread
  meas tran dout15 find v(d15) at=$&tread
  let high1 = dout1 gt half
  let high15 = dout15 gt half
  echo "1 0 $&code $&high1" >> cal_search.dat
  echo "15 0 $&code $&high15" >> cal_search.dat
  let found1 = found1 - (found1 eq 16) * high1 * (16 - code)
  let found15 = found15 - (found15 eq 16) * high15 * (16 - code)
  let code = code + 1
end
let found1 = found1 - (found1 eq 0)
let found15 = found15 - (found15 eq 0)
set founda1 = $&found1
set founda15 = $&found15

* search of twin B, DOUT of the judged edge read 2.25 periods after it
let selhigh = v(pdvdd)[0]
alter vsel1 dc = $&selhigh
alter vsel15 dc = $&selhigh
tran 20p 71n
let tclk = v(ptclk)[0]
let half = v(pdvdd)[0] / 2
meas tran tfirst when v(xt1.xb.ck)=$&half rise=1
let found1 = 16
let found15 = 16
let code = 0
while code < 16
  let tread = tfirst + (2 + 2 * code + 2.25) * tclk
  meas tran dout1 find v(d1) at=$&tread
  meas tran dout15 find v(d15) at=$&tread
  let high1 = dout1 gt half
  let high15 = dout15 gt half
  echo "1 1 $&code $&high1" >> cal_search.dat
  echo "15 1 $&code $&high15" >> cal_search.dat
  let found1 = found1 - (found1 eq 16) * high1 * (16 - code)
  let found15 = found15 - (found15 eq 16) * high15 * (16 - code)
  let code = code + 1
end
let found1 = found1 - (found1 eq 0)
let found15 = found15 - (found15 eq 0)
set foundb1 = $&found1
set foundb15 = $&found15
print @n.xt1.xa.xfe.xcore_xmai.nsg13_lv_nmos[delvto] @n.xt1.xb.xfe.xcore_xmai.nsg13_lv_nmos[delvto]
print @n.xt15.xa.xfe.xcore_xmai.nsg13_lv_nmos[delvto] @n.xt15.xb.xfe.xcore_xmai.nsg13_lv_nmos[delvto]

* Kept twin: A when it trimmed, else B when it trimmed, else A at the end
* code of the side it failed on. Scalars that must outlive a reset are kept
* as shell variables, because every run opens a new plot.
set tclk = $&tclk
set half = $&half
let ina = (($founda1) ge 1) and (($founda1) le 15)
let inb = (($foundb1) ge 1) and (($foundb1) le 15)
let selected = (1 - ina) * inb
let code = ina * ($founda1) + (1 - ina) * inb * ($foundb1) + (1 - ina) * (1 - inb) * 15 * (($founda1) eq 16)
echo "kept 1 $&selected $&code" >> cal.par
set sel1 = $&selected
set kept1 = $&code
let ina = (($founda15) ge 1) and (($founda15) le 15)
let inb = (($foundb15) ge 1) and (($foundb15) le 15)
let selected = (1 - ina) * inb
let code = ina * ($founda15) + (1 - ina) * inb * ($foundb15) + (1 - ina) * (1 - inb) * 15 * (($founda15) eq 16)
echo "kept 15 $&selected $&code" >> cal.par
set sel15 = $&selected
set kept15 = $&code

* threshold at the kept code with CAL low, bisection of the first decision
echo "trip twin code x decision" > cal_bisect.dat
set low = -0.1
set high = 0.1
set low1 = $low
set high1 = $high
set low15 = $low
set high15 = $high
alterparam search = 0
alterparam sel1 = $sel1
alterparam sel15 = $sel15
alterparam ca1 = $kept1
alterparam cb1 = $kept1
alterparam ca15 = $kept15
alterparam cb15 = $kept15
set step = 0
while $step < 10
  if $step eq 0
    set x1 = $low
    set x15 = $low
  else
    if $step eq 1
      set x1 = $high
      set x15 = $high
    else
      let mid = ($low1 + $high1) / 2
      set x1 = $&mid
      let mid = ($low15 + $high15) / 2
      set x15 = $&mid
    end
  end
  alterparam x1 = $x1
  alterparam x15 = $x15
  reset
  alter @n.xt1.xa.xfe.xcore_xmai.nsg13_lv_nmos[delvto] = $seed_1a
  alter @n.xt1.xb.xfe.xcore_xmai.nsg13_lv_nmos[delvto] = $seed_1b
  alter @n.xt15.xa.xfe.xcore_xmai.nsg13_lv_nmos[delvto] = $seed_15a
  alter @n.xt15.xb.xfe.xcore_xmai.nsg13_lv_nmos[delvto] = $seed_15b
  option reltol=1e-4
  tran 20p 3.6n
  let l1a = v(xt1.xa.l1p) - v(xt1.xa.l1m)
  let l1b = v(xt1.xb.l1p) - v(xt1.xb.l1m)
  let l1 = (1 - $sel1) * l1a + $sel1 * l1b
  let ck = (1 - $sel1) * v(xt1.xa.ck) + $sel1 * v(xt1.xb.ck)
  meas tran tfall when ck=$half fall=1
  let tread = tfall + 0.4 * $tclk
  meas tran l1read find l1 at=$&tread
  let decided = l1read gt 0
  echo "1 $sel1 $kept1 $x1 $&decided" >> cal_bisect.dat
  if $step > 1
    if decided
      set high1 = $x1
    else
      set low1 = $x1
    end
  end
  let l1a = v(xt15.xa.l1p) - v(xt15.xa.l1m)
  let l1b = v(xt15.xb.l1p) - v(xt15.xb.l1m)
  let l1 = (1 - $sel15) * l1a + $sel15 * l1b
  let ck = (1 - $sel15) * v(xt15.xa.ck) + $sel15 * v(xt15.xb.ck)
  meas tran tfall when ck=$half fall=1
  let tread = tfall + 0.4 * $tclk
  meas tran l1read find l1 at=$&tread
  let decided = l1read gt 0
  echo "15 $sel15 $kept15 $x15 $&decided" >> cal_bisect.dat
  if $step > 1
    if decided
      set high15 = $x15
    else
      set low15 = $x15
    end
  end
  let step = $step + 1
  set step = $&step
end
rusage all
.endc
.end
