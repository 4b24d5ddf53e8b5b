waktrim trim_decided, thresholds at codes 0, 7, 8 and 15 by the first decision
*==============================================================================
* trim_decided.sp   decided trim thresholds, trips 1, 8 and 15
*==============================================================================
.param vdd=1.2 dvdd=1.2
.param tclk=2n
.param vcm=0.70
.param span=16m

* Each bracket is centred on the threshold that a 4.7 mV step from the
* middle code gives.

* bisection inputs, one a slice
.param vd1c0=-0.31475
.param vd1c7=-0.34765
.param vd1c8=-0.35235
.param vd1c15=-0.38525
.param vd8c0=0.03525
.param vd8c7=0.00235
.param vd8c8=-0.00235
.param vd8c15=-0.03525
.param vd15c0=0.38525
.param vd15c7=0.35235
.param vd15c8=0.34765
.param vd15c15=0.31475

.include $ROOT/spice/front_end.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/benches/slice_fixture.sp
.include $ROOT/benches/bias_fixture.sp

* supplies
VAVDD avdd 0 {vdd}
VDVDD dvdd_pin 0 {dvdd}

* references and bias
XREF  t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+     vbn vbc vbd vbdc avdd 0 bias_fixture

* code levels and clock
VHI   hi 0 {dvdd}
VCAL  cal 0 0
VCLK  clks 0 pulse(0 {dvdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
RCLK  clks ck 50

* inputs, 50 ohm per side
VI1c0P i1c0p 0 {vcm+vd1c0/2}
VI1c0M i1c0m 0 {vcm-vd1c0/2}
RI1c0P i1c0p v1c0p 50
RI1c0M i1c0m v1c0m 50
VI1c7P i1c7p 0 {vcm+vd1c7/2}
VI1c7M i1c7m 0 {vcm-vd1c7/2}
RI1c7P i1c7p v1c7p 50
RI1c7M i1c7m v1c7m 50
VI1c8P i1c8p 0 {vcm+vd1c8/2}
VI1c8M i1c8m 0 {vcm-vd1c8/2}
RI1c8P i1c8p v1c8p 50
RI1c8M i1c8m v1c8m 50
VI1c15P i1c15p 0 {vcm+vd1c15/2}
VI1c15M i1c15m 0 {vcm-vd1c15/2}
RI1c15P i1c15p v1c15p 50
RI1c15M i1c15m v1c15m 50
VI8c0P i8c0p 0 {vcm+vd8c0/2}
VI8c0M i8c0m 0 {vcm-vd8c0/2}
RI8c0P i8c0p v8c0p 50
RI8c0M i8c0m v8c0m 50
VI8c7P i8c7p 0 {vcm+vd8c7/2}
VI8c7M i8c7m 0 {vcm-vd8c7/2}
RI8c7P i8c7p v8c7p 50
RI8c7M i8c7m v8c7m 50
VI8c8P i8c8p 0 {vcm+vd8c8/2}
VI8c8M i8c8m 0 {vcm-vd8c8/2}
RI8c8P i8c8p v8c8p 50
RI8c8M i8c8m v8c8m 50
VI8c15P i8c15p 0 {vcm+vd8c15/2}
VI8c15M i8c15m 0 {vcm-vd8c15/2}
RI8c15P i8c15p v8c15p 50
RI8c15M i8c15m v8c15m 50
VI15c0P i15c0p 0 {vcm+vd15c0/2}
VI15c0M i15c0m 0 {vcm-vd15c0/2}
RI15c0P i15c0p v15c0p 50
RI15c0M i15c0m v15c0m 50
VI15c7P i15c7p 0 {vcm+vd15c7/2}
VI15c7M i15c7m 0 {vcm-vd15c7/2}
RI15c7P i15c7p v15c7p 50
RI15c7M i15c7m v15c7m 50
VI15c8P i15c8p 0 {vcm+vd15c8/2}
VI15c8M i15c8m 0 {vcm-vd15c8/2}
RI15c8P i15c8p v15c8p 50
RI15c8M i15c8m v15c8m 50
VI15c15P i15c15p 0 {vcm+vd15c15/2}
VI15c15M i15c15m 0 {vcm-vd15c15/2}
RI15c15P i15c15p v15c15p 50
RI15c15M i15c15m v15c15m 50

* slices, one a trip point and code
XS1c0   v1c0p v1c0m t1 t15 ck 0 0 0 0 cal d1c0
+        vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
XS1c7   v1c7p v1c7m t1 t15 ck hi hi hi 0 cal d1c7
+        vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
XS1c8   v1c8p v1c8m t1 t15 ck 0 0 0 hi cal d1c8
+        vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
XS1c15  v1c15p v1c15m t1 t15 ck hi hi hi hi cal d1c15
+        vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
XS8c0   v8c0p v8c0m t8 t8 ck 0 0 0 0 cal d8c0
+        vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
XS8c7   v8c7p v8c7m t8 t8 ck hi hi hi 0 cal d8c7
+        vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
XS8c8   v8c8p v8c8m t8 t8 ck 0 0 0 hi cal d8c8
+        vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
XS8c15  v8c15p v8c15m t8 t8 ck hi hi hi hi cal d8c15
+        vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
XS15c0  v15c0p v15c0m t15 t1 ck 0 0 0 0 cal d15c0
+        vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
XS15c7  v15c7p v15c7m t15 t1 ck hi hi hi 0 cal d15c7
+        vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
XS15c8  v15c8p v15c8m t15 t1 ck 0 0 0 hi cal d15c8
+        vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
XS15c15 v15c15p v15c15m t15 t1 ck hi hi hi hi cal d15c15
+        vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture

* run constants for the control block
VPT   ptclk 0 {tclk}
RPT   ptclk 0 1meg
VPS   pspan 0 {span}
RPS   pspan 0 1meg

* Direct Newton never converges on this operating point, so it goes
* straight to gmin stepping (noopiter).
.options method=gear reltol=1e-4 noopiter
.save v(ptclk) v(pspan) v(dvdd_pin) v(t1) v(t15)
+ v(xs1c0.xs.l1p) v(xs1c0.xs.l1m) v(xs1c7.xs.l1p) v(xs1c7.xs.l1m) v(xs1c8.xs.l1p) v(xs1c8.xs.l1m) v(xs1c15.xs.l1p) v(xs1c15.xs.l1m)
+ v(xs8c0.xs.l1p) v(xs8c0.xs.l1m) v(xs8c7.xs.l1p) v(xs8c7.xs.l1m) v(xs8c8.xs.l1p) v(xs8c8.xs.l1m) v(xs8c15.xs.l1p) v(xs8c15.xs.l1m)
+ v(xs15c0.xs.l1p) v(xs15c0.xs.l1m) v(xs15c7.xs.l1p) v(xs15c7.xs.l1m) v(xs15c8.xs.l1p) v(xs15c8.xs.l1m) v(xs15c15.xs.l1p) v(xs15c15.xs.l1m)

* The first decision is read at 1.25 periods, as in the offset bench.
.tran 20p {1.3*tclk} 0 100p

.control
set num_threads=1

* first point, each slice at its expected threshold
run
let tclk = v(ptclk)[0]
let span = v(pspan)[0]
let t = 1.25 * tclk
set tread = $&t
let dvdd = v(dvdd_pin)[0]
echo "tclk $&tclk" > trim_decided.par
echo "dvdd $&dvdd" >> trim_decided.par
let taps = v(t1)[0] - v(t15)[0]
echo "trip_v_1 $&taps" >> trim_decided.par
echo "trip_v_8 0" >> trim_decided.par
let taps = v(t15)[0] - v(t1)[0]
echo "trip_v_15 $&taps" >> trim_decided.par

* brackets
let low = -0.31475 - span
let high = -0.31475 + span
set low1c0 = $&low
set high1c0 = $&high
set mid1c0 = -0.31475
echo "vin l1" > bisect_1_0.dat
let low = -0.34765 - span
let high = -0.34765 + span
set low1c7 = $&low
set high1c7 = $&high
set mid1c7 = -0.34765
echo "vin l1" > bisect_1_7.dat
let low = -0.35235 - span
let high = -0.35235 + span
set low1c8 = $&low
set high1c8 = $&high
set mid1c8 = -0.35235
echo "vin l1" > bisect_1_8.dat
let low = -0.38525 - span
let high = -0.38525 + span
set low1c15 = $&low
set high1c15 = $&high
set mid1c15 = -0.38525
echo "vin l1" > bisect_1_15.dat
let low = 0.03525 - span
let high = 0.03525 + span
set low8c0 = $&low
set high8c0 = $&high
set mid8c0 = 0.03525
echo "vin l1" > bisect_8_0.dat
let low = 0.00235 - span
let high = 0.00235 + span
set low8c7 = $&low
set high8c7 = $&high
set mid8c7 = 0.00235
echo "vin l1" > bisect_8_7.dat
let low = -0.00235 - span
let high = -0.00235 + span
set low8c8 = $&low
set high8c8 = $&high
set mid8c8 = -0.00235
echo "vin l1" > bisect_8_8.dat
let low = -0.03525 - span
let high = -0.03525 + span
set low8c15 = $&low
set high8c15 = $&high
set mid8c15 = -0.03525
echo "vin l1" > bisect_8_15.dat
let low = 0.38525 - span
let high = 0.38525 + span
set low15c0 = $&low
set high15c0 = $&high
set mid15c0 = 0.38525
echo "vin l1" > bisect_15_0.dat
let low = 0.35235 - span
let high = 0.35235 + span
set low15c7 = $&low
set high15c7 = $&high
set mid15c7 = 0.35235
echo "vin l1" > bisect_15_7.dat
let low = 0.34765 - span
let high = 0.34765 + span
set low15c8 = $&low
set high15c8 = $&high
set mid15c8 = 0.34765
echo "vin l1" > bisect_15_8.dat
let low = 0.31475 - span
let high = 0.31475 + span
set low15c15 = $&low
set high15c15 = $&high
set mid15c15 = 0.31475
echo "vin l1" > bisect_15_15.dat

* bisection, six points, 0.5 mV final bracket
set step = 0
repeat 6
  if $step > 0
    alterparam vd1c0 = $mid1c0
    alterparam vd1c7 = $mid1c7
    alterparam vd1c8 = $mid1c8
    alterparam vd1c15 = $mid1c15
    alterparam vd8c0 = $mid8c0
    alterparam vd8c7 = $mid8c7
    alterparam vd8c8 = $mid8c8
    alterparam vd8c15 = $mid8c15
    alterparam vd15c0 = $mid15c0
    alterparam vd15c7 = $mid15c7
    alterparam vd15c8 = $mid15c8
    alterparam vd15c15 = $mid15c15
    reset
    run
  end

  * first latch of each slice, then its next input
  let l1 = v(xs1c0.xs.l1p) - v(xs1c0.xs.l1m)
  meas tran dec1c0 find l1 at=$tread
  echo "$mid1c0 $&dec1c0" >> bisect_1_0.dat
  if dec1c0 > 0
    set high1c0 = $mid1c0
  else
    set low1c0 = $mid1c0
  end
  let mid = ($low1c0 + $high1c0) / 2
  set mid1c0 = $&mid
  let l1 = v(xs1c7.xs.l1p) - v(xs1c7.xs.l1m)
  meas tran dec1c7 find l1 at=$tread
  echo "$mid1c7 $&dec1c7" >> bisect_1_7.dat
  if dec1c7 > 0
    set high1c7 = $mid1c7
  else
    set low1c7 = $mid1c7
  end
  let mid = ($low1c7 + $high1c7) / 2
  set mid1c7 = $&mid
  let l1 = v(xs1c8.xs.l1p) - v(xs1c8.xs.l1m)
  meas tran dec1c8 find l1 at=$tread
  echo "$mid1c8 $&dec1c8" >> bisect_1_8.dat
  if dec1c8 > 0
    set high1c8 = $mid1c8
  else
    set low1c8 = $mid1c8
  end
  let mid = ($low1c8 + $high1c8) / 2
  set mid1c8 = $&mid
  let l1 = v(xs1c15.xs.l1p) - v(xs1c15.xs.l1m)
  meas tran dec1c15 find l1 at=$tread
  echo "$mid1c15 $&dec1c15" >> bisect_1_15.dat
  if dec1c15 > 0
    set high1c15 = $mid1c15
  else
    set low1c15 = $mid1c15
  end
  let mid = ($low1c15 + $high1c15) / 2
  set mid1c15 = $&mid
  let l1 = v(xs8c0.xs.l1p) - v(xs8c0.xs.l1m)
  meas tran dec8c0 find l1 at=$tread
  echo "$mid8c0 $&dec8c0" >> bisect_8_0.dat
  if dec8c0 > 0
    set high8c0 = $mid8c0
  else
    set low8c0 = $mid8c0
  end
  let mid = ($low8c0 + $high8c0) / 2
  set mid8c0 = $&mid
  let l1 = v(xs8c7.xs.l1p) - v(xs8c7.xs.l1m)
  meas tran dec8c7 find l1 at=$tread
  echo "$mid8c7 $&dec8c7" >> bisect_8_7.dat
  if dec8c7 > 0
    set high8c7 = $mid8c7
  else
    set low8c7 = $mid8c7
  end
  let mid = ($low8c7 + $high8c7) / 2
  set mid8c7 = $&mid
  let l1 = v(xs8c8.xs.l1p) - v(xs8c8.xs.l1m)
  meas tran dec8c8 find l1 at=$tread
  echo "$mid8c8 $&dec8c8" >> bisect_8_8.dat
  if dec8c8 > 0
    set high8c8 = $mid8c8
  else
    set low8c8 = $mid8c8
  end
  let mid = ($low8c8 + $high8c8) / 2
  set mid8c8 = $&mid
  let l1 = v(xs8c15.xs.l1p) - v(xs8c15.xs.l1m)
  meas tran dec8c15 find l1 at=$tread
  echo "$mid8c15 $&dec8c15" >> bisect_8_15.dat
  if dec8c15 > 0
    set high8c15 = $mid8c15
  else
    set low8c15 = $mid8c15
  end
  let mid = ($low8c15 + $high8c15) / 2
  set mid8c15 = $&mid
  let l1 = v(xs15c0.xs.l1p) - v(xs15c0.xs.l1m)
  meas tran dec15c0 find l1 at=$tread
  echo "$mid15c0 $&dec15c0" >> bisect_15_0.dat
  if dec15c0 > 0
    set high15c0 = $mid15c0
  else
    set low15c0 = $mid15c0
  end
  let mid = ($low15c0 + $high15c0) / 2
  set mid15c0 = $&mid
  let l1 = v(xs15c7.xs.l1p) - v(xs15c7.xs.l1m)
  meas tran dec15c7 find l1 at=$tread
  echo "$mid15c7 $&dec15c7" >> bisect_15_7.dat
  if dec15c7 > 0
    set high15c7 = $mid15c7
  else
    set low15c7 = $mid15c7
  end
  let mid = ($low15c7 + $high15c7) / 2
  set mid15c7 = $&mid
  let l1 = v(xs15c8.xs.l1p) - v(xs15c8.xs.l1m)
  meas tran dec15c8 find l1 at=$tread
  echo "$mid15c8 $&dec15c8" >> bisect_15_8.dat
  if dec15c8 > 0
    set high15c8 = $mid15c8
  else
    set low15c8 = $mid15c8
  end
  let mid = ($low15c8 + $high15c8) / 2
  set mid15c8 = $&mid
  let l1 = v(xs15c15.xs.l1p) - v(xs15c15.xs.l1m)
  meas tran dec15c15 find l1 at=$tread
  echo "$mid15c15 $&dec15c15" >> bisect_15_15.dat
  if dec15c15 > 0
    set high15c15 = $mid15c15
  else
    set low15c15 = $mid15c15
  end
  let mid = ($low15c15 + $high15c15) / 2
  set mid15c15 = $&mid
  let next = $step + 1
  set step = $&next
end
rusage totalcputime
.endc
.end
