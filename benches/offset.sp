waktrim offset, slices at trips 1, 8 and 15, first decision by bisection
*==============================================================================
* offset.sp          input-referred offset of three slices by bisection
*==============================================================================
.param vdd=1.2 dvdd=1.2
.param tclk=2n
* The bracket holds 3 sigma at the specification's 10 mV limit. A threshold
* outside it leaves every decision alike, and the post script fails the run.
.param span=32m
.param vdiff1=-0.35
.param vdiff8=0
.param vdiff15=0.35

* Each trip runs at its worst input common mode. Trip 1 at 0.675 V puts its
* pair gates and tails at their lowest, and trip 15 at 0.725 V leaves its
* cascodes the least margin.
.param vcm1=0.675
.param vcm8=0.70
.param vcm15=0.725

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

* code 8 and clock
VC0   c0 0 0
VC1   c1 0 0
VC2   c2 0 0
VC3   c3 0 {dvdd}
VCAL  cal 0 0
VCLK  clks 0 pulse(0 {dvdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
RCLK  clks ck 50

* inputs, one pair of sources a slice, 50 ohm per side
VIN1P  in1p  0 {vcm1+vdiff1/2}
VIN1M  in1m  0 {vcm1-vdiff1/2}
VIN8P  in8p  0 {vcm8+vdiff8/2}
VIN8M  in8m  0 {vcm8-vdiff8/2}
VIN15P in15p 0 {vcm15+vdiff15/2}
VIN15M in15m 0 {vcm15-vdiff15/2}
RIN1P  in1p  vin1p  50
RIN1M  in1m  vin1m  50
RIN8P  in8p  vin8p  50
RIN8M  in8m  vin8m  50
RIN15P in15p vin15p 50
RIN15M in15m vin15m 50

* slices
XS1   vin1p vin1m t1 t15 ck c0 c1 c2 c3 cal d1 vbn vbc vbd vbdc avdd dvdd_pin 0
+     slice_fixture
XS8   vin8p vin8m t8 t8 ck c0 c1 c2 c3 cal d8 vbn vbc vbd vbdc avdd dvdd_pin 0
+     slice_fixture
XS15  vin15p vin15m t15 t1 ck c0 c1 c2 c3 cal d15 vbn vbc vbd vbdc avdd dvdd_pin 0
+     slice_fixture

* run constants for the control block
VPT   ptclk 0 {tclk}
RPT   ptclk 0 1meg
VPS   pspan 0 {span}
RPS   pspan 0 1meg

* Direct Newton never converges on this operating point, so it goes
* straight to gmin stepping (noopiter), which saves 10% of each run.
.options method=gear reltol=1e-4 noopiter
.save v(ptclk) v(pspan) v(dvdd_pin) v(t1) v(t15)
+ v(xs1.xs.l1p) v(xs1.xs.l1m) v(xs1.xs.outp) v(xs1.xs.outm)
+ v(xs8.xs.l1p) v(xs8.xs.l1m) v(xs8.xs.outp) v(xs8.xs.outm)
+ v(xs15.xs.l1p) v(xs15.xs.l1m) v(xs15.xs.outp) v(xs15.xs.outm)

* The first sampling edge (CK rising at 0.5 periods) is the one judged. The
* first latch decides at CK falling (1 period) and holds until the next CK
* falling. It is read at 1.75 periods, because at ss_cold the core clock
* falls 0.33 ns late and the latch is still moving at 1.25 periods, and the
* run stops just after the read.
.tran 20p {1.8*tclk} 0 100p

.control
set num_threads=1

* Scalars that must outlive a reset are shell variables, because every run
* opens a new plot and vectors stay behind in the old one.

* first point, each slice at its ideal trip level
run
let tclk = v(ptclk)[0]
let span = v(pspan)[0]
let tread = 1.75 * tclk
set tread = $&tread
let dvdd = v(dvdd_pin)[0]
let taps = v(t1)[0] - v(t15)[0]
echo "tclk $&tclk" > offset.par
echo "dvdd $&dvdd" >> offset.par
echo "trip_v_1 $&taps" >> offset.par
echo "trip_v_8 0" >> offset.par
let taps = v(t15)[0] - v(t1)[0]
echo "trip_v_15 $&taps" >> offset.par

* bracket of each slice
let low = -0.35 - span
let high = -0.35 + span
set low1 = $&low
set high1 = $&high
let low = -span
let high = span
set low8 = $&low
set high8 = $&high
let low = 0.35 - span
let high = 0.35 + span
set low15 = $&low
set high15 = $&high
set mid1 = -0.35
set mid8 = 0
set mid15 = 0.35
echo "vin l1" > bisect_1.dat
echo "vin l1" > bisect_8.dat
echo "vin l1" > bisect_15.dat

* bisection, five points in all, 2 mV final bracket
set step = 0
repeat 5
  if $step > 0
    alterparam vdiff1 = $mid1
    alterparam vdiff8 = $mid8
    alterparam vdiff15 = $mid15
    reset
    run
  end

  * first latch of each slice
  let l1 = v(xs1.xs.l1p) - v(xs1.xs.l1m)
  meas tran dec1 find l1 at=$tread
  let l1 = v(xs8.xs.l1p) - v(xs8.xs.l1m)
  meas tran dec8 find l1 at=$tread
  let l1 = v(xs15.xs.l1p) - v(xs15.xs.l1m)
  meas tran dec15 find l1 at=$tread
  echo "$mid1 $&dec1" >> bisect_1.dat
  echo "$mid8 $&dec8" >> bisect_8.dat
  echo "$mid15 $&dec15" >> bisect_15.dat

  * tracking core outputs at the first point, kept for the repeat check
  if $step = 0
    let core = v(xs1.xs.outp)[0] - v(xs1.xs.outm)[0]
    echo "core_first_1 $&core" >> offset.par
    let core = v(xs8.xs.outp)[0] - v(xs8.xs.outm)[0]
    echo "core_first_8 $&core" >> offset.par
    let core = v(xs15.xs.outp)[0] - v(xs15.xs.outm)[0]
    echo "core_first_15 $&core" >> offset.par
  end

  * next input of each slice
  if dec1 > 0
    set high1 = $mid1
  else
    set low1 = $mid1
  end
  if dec8 > 0
    set high8 = $mid8
  else
    set low8 = $mid8
  end
  if dec15 > 0
    set high15 = $mid15
  else
    set low15 = $mid15
  end
  let mid = ($low1 + $high1) / 2
  set mid1 = $&mid
  let mid = ($low8 + $high8) / 2
  set mid8 = $&mid
  let mid = ($low15 + $high15) / 2
  set mid15 = $&mid
  let next = $step + 1
  set step = $&next
end

* first point again, operating point only: a reset must not draw new mismatch
alterparam vdiff1 = -0.35
alterparam vdiff8 = 0
alterparam vdiff15 = 0.35
reset
op
let core = v(xs1.xs.outp) - v(xs1.xs.outm)
echo "core_again_1 $&core" >> offset.par
let core = v(xs8.xs.outp) - v(xs8.xs.outm)
echo "core_again_8 $&core" >> offset.par
let core = v(xs15.xs.outp) - v(xs15.xs.outm)
echo "core_again_15 $&core" >> offset.par
rusage totalcputime
.endc
.end
