waktrim memory check, one slice at trips 1, 8 and 15 after either full scale
*==============================================================================
* memory_check.sp    threshold after +FS minus threshold after -FS
*==============================================================================
.param vdd=1.2 dvdd=1.2
.param tclk=2n
.param vcm=0.70
.param fs=0.4
.param tr=50p
.param tck=0
.param x1p=0 x8p=0 x15p=0
.param x1n=0 x8n=0 x15n=0
.param tstop={3.5*tclk+tck}

.include $ROOT/spice/front_end.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/benches/slice_fixture.sp
.include $ROOT/benches/bias_fixture.sp

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd_pin 0 {dvdd}

* references and bias, one set for each sign
* The slices after +FS and after -FS kick their references in opposite
* directions, so they do not share a ladder.
XREFP p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15
+     vbnp vbcp vbdp vbdcp avdd 0 bias_fixture
XREFN n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15
+     vbnn vbcn vbdn vbdcn avdd 0 bias_fixture

* code 8 and clock
VC0   c0 0 0
VC1   c1 0 0
VC2   c2 0 0
VC3   c3 0 {dvdd}
VCAL  cal 0 0
VCLK  clks 0 pulse(0 {dvdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
RCLK  clks ck 50

* input schedule
* Samples 0 and 1 are full scale. The input steps to the trip plus x at the
* start of the next track phase, and sample 2 is the first decision after
* full scale.
VSTEP step 0 pwl(0 0 {2*tclk+tck} 0 {2*tclk+tck+tr} 1)

* inputs after +FS, 50 ohm per side
BP1P  ip1p  0 v=vcm + 0.5*((1-v(step))*fs + v(step)*(-0.35 + x1p))
BP1M  ip1m  0 v=vcm - 0.5*((1-v(step))*fs + v(step)*(-0.35 + x1p))
BP8P  ip8p  0 v=vcm + 0.5*((1-v(step))*fs + v(step)*x8p)
BP8M  ip8m  0 v=vcm - 0.5*((1-v(step))*fs + v(step)*x8p)
BP15P ip15p 0 v=vcm + 0.5*((1-v(step))*fs + v(step)*(0.35 + x15p))
BP15M ip15m 0 v=vcm - 0.5*((1-v(step))*fs + v(step)*(0.35 + x15p))
RP1P  ip1p  vp1p  50
RP1M  ip1m  vp1m  50
RP8P  ip8p  vp8p  50
RP8M  ip8m  vp8m  50
RP15P ip15p vp15p 50
RP15M ip15m vp15m 50

* inputs after -FS
BN1P  in1p  0 v=vcm + 0.5*(-(1-v(step))*fs + v(step)*(-0.35 + x1n))
BN1M  in1m  0 v=vcm - 0.5*(-(1-v(step))*fs + v(step)*(-0.35 + x1n))
BN8P  in8p  0 v=vcm + 0.5*(-(1-v(step))*fs + v(step)*x8n)
BN8M  in8m  0 v=vcm - 0.5*(-(1-v(step))*fs + v(step)*x8n)
BN15P in15p 0 v=vcm + 0.5*(-(1-v(step))*fs + v(step)*(0.35 + x15n))
BN15M in15m 0 v=vcm - 0.5*(-(1-v(step))*fs + v(step)*(0.35 + x15n))
RN1P  in1p  vn1p  50
RN1M  in1m  vn1m  50
RN8P  in8p  vn8p  50
RN8M  in8m  vn8m  50
RN15P in15p vn15p 50
RN15M in15m vn15m 50

* slices
XP1   vp1p vp1m p1 p15 ck c0 c1 c2 c3 cal dp1 vbnp vbcp vbdp vbdcp avdd dvdd_pin 0
+     slice_fixture
XP8   vp8p vp8m p8 p8 ck c0 c1 c2 c3 cal dp8 vbnp vbcp vbdp vbdcp avdd dvdd_pin 0
+     slice_fixture
XP15  vp15p vp15m p15 p1 ck c0 c1 c2 c3 cal dp15 vbnp vbcp vbdp vbdcp avdd dvdd_pin 0
+     slice_fixture
XN1   vn1p vn1m n1 n15 ck c0 c1 c2 c3 cal dn1 vbnn vbcn vbdn vbdcn avdd dvdd_pin 0
+     slice_fixture
XN8   vn8p vn8m n8 n8 ck c0 c1 c2 c3 cal dn8 vbnn vbcn vbdn vbdcn avdd dvdd_pin 0
+     slice_fixture
XN15  vn15p vn15m n15 n1 ck c0 c1 c2 c3 cal dn15 vbnn vbcn vbdn vbdcn avdd dvdd_pin 0
+     slice_fixture

* run constants for the control block
VPT   ptclk 0 {tclk}
RPT   ptclk 0 1meg
VPD   pdvdd 0 {dvdd}
RPD   pdvdd 0 1meg

.options method=gear reltol=1e-4
.save v(ptclk) v(pdvdd) v(xp8.xs.ck)
+ v(xp1.xs.l1p) v(xp1.xs.l1m) v(xp8.xs.l1p) v(xp8.xs.l1m)
+ v(xp15.xs.l1p) v(xp15.xs.l1m) v(xn1.xs.l1p) v(xn1.xs.l1m)
+ v(xn8.xs.l1p) v(xn8.xs.l1m) v(xn15.xs.l1p) v(xn15.xs.l1m)
.tran 20p {tstop}

.control
set num_threads=1

* Search state lives in the const plot, because every run opens a plot of
* its own. It is only ever written by index, which keeps it there.
setplot const
let lowest = -6m
let highest = 3m
let lo = 0 * vector(6) + lowest
let hi = 0 * vector(6) + highest
let undecided = 0 * vector(2)
let tread = 0 * vector(2)
let dvdd = 0 * vector(2)

* insertion delay of the core clock
tran 20p 3n
let dvdd[0] = v(pdvdd)[0]
let tclk = v(ptclk)[0]
meas tran tedge when v(xp8.xs.ck)=0.5 rise=1
let tck = tedge - tclk / 2
alterparam tck = $&tck
let tread[0] = 3.4 * tclk + tck

* bisection, 6 steps of a 9 mV window (0.14 mV)
* A result at either end of the window is reported as out of range.
repeat 6
  let mid = (lo + hi) / 2
  let x = mid[0]
  alterparam x1p = $&x
  let x = mid[1]
  alterparam x8p = $&x
  let x = mid[2]
  alterparam x15p = $&x
  let x = mid[3]
  alterparam x1n = $&x
  let x = mid[4]
  alterparam x8n = $&x
  let x = mid[5]
  alterparam x15n = $&x
  reset
  run
  let mid = (lo + hi) / 2

  let when = tread[0]
  let slot = 0
  foreach name xp1 xp8 xp15 xn1 xn8 xn15
    let pos = 0
    let neg = 0
    meas tran pos find v({$name}.xs.l1p) at=$&when
    meas tran neg find v({$name}.xs.l1m) at=$&when
    let difference = pos - neg
    let weak = abs(difference) lt 0.5 * dvdd[0]
    if weak
      let undecided[0] = undecided[0] + 1
      echo "undecided: $name"
    end
    let high = difference gt 0
    if high
      let hi[$&slot] = mid[$&slot]
    else
      let lo[$&slot] = mid[$&slot]
    end
    let slot = slot + 1
  end
end

* figures in mV
let found = 1000 * (lo + hi) / 2
let slot = 0
foreach trip 1 8 15
  let other = slot + 3
  let after_pos = found[$&slot]
  let after_neg = found[$&other]
  let memory = abs(after_pos - after_neg)
  echo "after_pos_t{$trip}_mv = $&after_pos"
  echo "after_neg_t{$trip}_mv = $&after_neg"
  echo "memory_t{$trip}_mv = $&memory"
  let slot = slot + 1
end
let edges = (lo lt (lowest + 0.1m)) + (hi gt (highest - 0.1m))
let out_of_range = vecmax(edges)
let count = undecided[0]
echo "out_of_range = $&out_of_range"
echo "undecided = $&count"
rusage all
.endc
.end
