waktrim resolve, one slice at trips 1, 8 and 15
*==============================================================================
* resolve.sp         small-input resolve time and late-step immunity
*==============================================================================
.param vdd=1.2 dvdd=1.2
.param tclk=2n
.param vcm=0.70
.param fs=0.4
.param small=5m
.param span=48m
.param tr=50p
.param tck=0
.param tstop={14*tclk+tck}

* The core must hand the first latch a swing at CK falling that is large
* against the latch's own offset. Its input pair is 2 um x 0.13 um, so the
* kit's 3.9 mV um gives 7.6 mV per device and 10.8 mV sigma for the pair. The
* core_swing row asks for 80 mV, about seven sigma, so the latch's offset can
* never outvote the core.

* bis = 1 holds each slice at its bisection input, bis = 0 runs the schedule
.param bis=1
.param mid1=-0.35
.param mid8=0
.param mid15=0.35
.param up1=-0.345
.param down1=-0.355
.param up8=5m
.param down8=-5m
.param up15=0.355
.param down15=0.345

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

* input schedule, one sample a cycle
* 1 -FS, 2 +small, 3 +FS, 4 -small, 5 -FS: each small sample follows the
* opposite full scale. 6 to 11 alternate +-small with a full-scale step
* to the other side 0.1, 0.5 and 0.9 ns after the edge. The schedule is
* shifted by tck, the clock insertion delay to the core, which the first
* bisection run measures.
VSMALL small 0 pwl(0 0 {2*tclk+tck} 0 {2*tclk+tck+tr} 1 {3*tclk+tck} 1 {3*tclk+tck+tr} 0 {4*tclk+tck} 0
+ {4*tclk+tck+tr} 1 {5*tclk+tck} 1 {5*tclk+tck+tr} 0 {6*tclk+tck} 0 {6*tclk+tck+tr} 1
+ {6.5*tclk+0.1n+tck} 1 {6.5*tclk+0.1n+tck+tr} 0 {7*tclk+tck} 0 {7*tclk+tck+tr} 1
+ {7.5*tclk+0.1n+tck} 1 {7.5*tclk+0.1n+tck+tr} 0 {8*tclk+tck} 0 {8*tclk+tck+tr} 1
+ {8.5*tclk+0.5n+tck} 1 {8.5*tclk+0.5n+tck+tr} 0 {9*tclk+tck} 0 {9*tclk+tck+tr} 1
+ {9.5*tclk+0.5n+tck} 1 {9.5*tclk+0.5n+tck+tr} 0 {10*tclk+tck} 0 {10*tclk+tck+tr} 1
+ {10.5*tclk+0.9n+tck} 1 {10.5*tclk+0.9n+tck+tr} 0 {11*tclk+tck} 0 {11*tclk+tck+tr} 1
+ {11.5*tclk+0.9n+tck} 1 {11.5*tclk+0.9n+tck+tr} 0 {12*tclk+tck} 0 {12*tclk+tck+tr} 0
+ )
VSIGN  sign  0 pwl(0 -1 {2*tclk+tck} -1 {2*tclk+tck+tr} 1 {3*tclk+tck} 1 {3*tclk+tck+tr} 1 {4*tclk+tck} 1
+ {4*tclk+tck+tr} -1 {5*tclk+tck} -1 {5*tclk+tck+tr} -1 {6*tclk+tck} -1 {6*tclk+tck+tr} 1
+ {6.5*tclk+0.1n+tck} 1 {6.5*tclk+0.1n+tck+tr} -1 {7*tclk+tck} -1 {7*tclk+tck+tr} -1
+ {7.5*tclk+0.1n+tck} -1 {7.5*tclk+0.1n+tck+tr} 1 {8*tclk+tck} 1 {8*tclk+tck+tr} 1
+ {8.5*tclk+0.5n+tck} 1 {8.5*tclk+0.5n+tck+tr} -1 {9*tclk+tck} -1 {9*tclk+tck+tr} -1
+ {9.5*tclk+0.5n+tck} -1 {9.5*tclk+0.5n+tck+tr} 1 {10*tclk+tck} 1 {10*tclk+tck+tr} 1
+ {10.5*tclk+0.9n+tck} 1 {10.5*tclk+0.9n+tck+tr} -1 {11*tclk+tck} -1 {11*tclk+tck+tr} -1
+ {11.5*tclk+0.9n+tck} -1 {11.5*tclk+0.9n+tck+tr} 1 {12*tclk+tck} 1 {12*tclk+tck+tr} -1
+ )

* inputs, 50 ohm per side
* A small sample goes to up (sign +1) or down (sign -1), each 5 mV beyond
* the slice's own threshold.
BIN1P  in1p  0 v=vcm + 0.5*(bis*mid1 + (1-bis)*((1-v(small))*fs*v(sign)
+ + v(small)*(0.5*(1+v(sign))*up1 + 0.5*(1-v(sign))*down1)))
BIN1M  in1m  0 v=vcm - 0.5*(bis*mid1 + (1-bis)*((1-v(small))*fs*v(sign)
+ + v(small)*(0.5*(1+v(sign))*up1 + 0.5*(1-v(sign))*down1)))
BIN8P  in8p  0 v=vcm + 0.5*(bis*mid8 + (1-bis)*((1-v(small))*fs*v(sign)
+ + v(small)*(0.5*(1+v(sign))*up8 + 0.5*(1-v(sign))*down8)))
BIN8M  in8m  0 v=vcm - 0.5*(bis*mid8 + (1-bis)*((1-v(small))*fs*v(sign)
+ + v(small)*(0.5*(1+v(sign))*up8 + 0.5*(1-v(sign))*down8)))
BIN15P in15p 0 v=vcm + 0.5*(bis*mid15 + (1-bis)*((1-v(small))*fs*v(sign)
+ + v(small)*(0.5*(1+v(sign))*up15 + 0.5*(1-v(sign))*down15)))
BIN15M in15m 0 v=vcm - 0.5*(bis*mid15 + (1-bis)*((1-v(small))*fs*v(sign)
+ + v(small)*(0.5*(1+v(sign))*up15 + 0.5*(1-v(sign))*down15)))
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
VPM   psmall 0 {small}
RPM   psmall 0 1meg

* Direct Newton never converges on this operating point, so it goes
* straight to gmin stepping (noopiter).
.options method=gear reltol=1e-4 noopiter
.save v(ptclk) v(pspan) v(psmall) v(dvdd_pin) v(t1) v(t15)
+ v(xs1.xs.ck) v(xs1.xs.l1p) v(xs1.xs.l1m) v(xs1.xs.outp) v(xs1.xs.outm)
+ v(xs8.xs.ck) v(xs8.xs.l1p) v(xs8.xs.l1m) v(xs8.xs.outp) v(xs8.xs.outm)
+ v(xs15.xs.ck) v(xs15.xs.l1p) v(xs15.xs.l1m) v(xs15.xs.outp) v(xs15.xs.outm)
.tran 20p {tstop}

.control
set num_threads=1

* run constants
op
let tclk = v(ptclk)
let span = v(pspan)
let small = v(psmall)
let dvdd = v(dvdd_pin)
let t = 1.8 * tclk
set tbisect = $&t
let t = 1.75 * tclk
set tread = $&t
let t = 0.5 * tclk
set half = $&t
let t = 0.5 * dvdd
set mid_ck = $&t
set small = $&small
set dvdd = $&dvdd
set tclk = $&tclk
let taps = v(t1) - v(t15)
echo "tclk $tclk" > resolve.par
echo "dvdd $dvdd" >> resolve.par
echo "trip_v_1 $&taps" >> resolve.par
echo "trip_v_8 0" >> resolve.par
let taps = v(t15) - v(t1)
echo "trip_v_15 $&taps" >> resolve.par

* brackets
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

* threshold of each slice by its first decision, as in the offset bench,
* seven points to a 0.75 mV bracket
set step = 0
repeat 7
  alterparam mid1 = $mid1
  alterparam mid8 = $mid8
  alterparam mid15 = $mid15
  reset
  tran 20p $tbisect 0 100p

  * insertion delay of the core clock, from the first run
  if $step = 0
    meas tran tedge when v(xs8.xs.ck)=$mid_ck rise=1
    let tck = tedge - $half
    set tck = $&tck
  end

  let l1 = v(xs1.xs.l1p) - v(xs1.xs.l1m)
  meas tran dec1 find l1 at=$tread
  let l1 = v(xs8.xs.l1p) - v(xs8.xs.l1m)
  meas tran dec8 find l1 at=$tread
  let l1 = v(xs15.xs.l1p) - v(xs15.xs.l1m)
  meas tran dec15 find l1 at=$tread
  echo "$mid1 $&dec1" >> bisect_1.dat
  echo "$mid8 $&dec8" >> bisect_8.dat
  echo "$mid15 $&dec15" >> bisect_15.dat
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

* Small inputs are taken from the bracket end on their own side, so the
* overdrive is 5 mV or a little less, never more.
let level = $low1 + $small
set up1 = $&level
let level = $high1 - $small
set down1 = $&level
let level = $low8 + $small
set up8 = $&level
let level = $high8 - $small
set down8 = $&level
let level = $low15 + $small
set up15 = $&level
let level = $high15 - $small
set down15 = $&level

* schedule
alterparam bis = 0
alterparam tck = $tck
alterparam up1 = $up1
alterparam down1 = $down1
alterparam up8 = $up8
alterparam down8 = $down8
alterparam up15 = $up15
alterparam down15 = $down15
reset
run
set wr_singlescale
set wr_vecnames
foreach trip 1 8 15
  let ck = v(xs{$trip}.xs.ck)
  let l1p = v(xs{$trip}.xs.l1p)
  let l1m = v(xs{$trip}.xs.l1m)
  let outp = v(xs{$trip}.xs.outp)
  let outm = v(xs{$trip}.xs.outm)
  wrdata resolve_{$trip}.dat ck l1p l1m outp outm
  echo "tclk $tclk" > resolve_{$trip}.par
  echo "sample 2 1 small" >> resolve_{$trip}.par
  echo "sample 4 0 small" >> resolve_{$trip}.par
  echo "sample 6 1 step" >> resolve_{$trip}.par
  echo "sample 7 0 step" >> resolve_{$trip}.par
  echo "sample 8 1 step" >> resolve_{$trip}.par
  echo "sample 9 0 step" >> resolve_{$trip}.par
  echo "sample 10 1 step" >> resolve_{$trip}.par
  echo "sample 11 0 step" >> resolve_{$trip}.par
end
echo "up_1 $up1" >> resolve.par
echo "down_1 $down1" >> resolve.par
echo "up_8 $up8" >> resolve.par
echo "down_8 $down8" >> resolve.par
echo "up_15 $up15" >> resolve.par
echo "down_15 $down15" >> resolve.par
echo "small $small" >> resolve.par
rusage totalcputime
.endc
.end
