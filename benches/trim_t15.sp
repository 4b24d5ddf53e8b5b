waktrim trim, threshold of every code at trip 15 by the first decision
*==============================================================================
* trim_t15.sp        decided trim thresholds, 16 codes at trip 15
*==============================================================================
.param vdd=1.2 dvdd=1.2
.param tclk=2n
.param vcm=0.70

* Each bracket is centred on the threshold that a 4.5 mV step from the
* middle code gives. It spans 0.6 to 8.4 mV steps, wide enough that a DAC
* with two bits' weights traded still brackets every code.
.param step=4.5m
.param span=30m

* bisection inputs, one a slice
.param vd15c0={0.35+7.5*step}
.param vd15c1={0.35+6.5*step}
.param vd15c2={0.35+5.5*step}
.param vd15c3={0.35+4.5*step}
.param vd15c4={0.35+3.5*step}
.param vd15c5={0.35+2.5*step}
.param vd15c6={0.35+1.5*step}
.param vd15c7={0.35+0.5*step}
.param vd15c8={0.35-0.5*step}
.param vd15c9={0.35-1.5*step}
.param vd15c10={0.35-2.5*step}
.param vd15c11={0.35-3.5*step}
.param vd15c12={0.35-4.5*step}
.param vd15c13={0.35-5.5*step}
.param vd15c14={0.35-6.5*step}
.param vd15c15={0.35-7.5*step}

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

* trip 15, inputs through 50 ohm per side and one slice a code
VI15c0P i15c0p 0 {vcm+vd15c0/2}
VI15c0M i15c0m 0 {vcm-vd15c0/2}
RI15c0P i15c0p v15c0p 50
RI15c0M i15c0m v15c0m 50
XS15c0 v15c0p v15c0m t15 t1 ck 0 0 0 0 cal d15c0
+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
VI15c1P i15c1p 0 {vcm+vd15c1/2}
VI15c1M i15c1m 0 {vcm-vd15c1/2}
RI15c1P i15c1p v15c1p 50
RI15c1M i15c1m v15c1m 50
XS15c1 v15c1p v15c1m t15 t1 ck hi 0 0 0 cal d15c1
+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
VI15c2P i15c2p 0 {vcm+vd15c2/2}
VI15c2M i15c2m 0 {vcm-vd15c2/2}
RI15c2P i15c2p v15c2p 50
RI15c2M i15c2m v15c2m 50
XS15c2 v15c2p v15c2m t15 t1 ck 0 hi 0 0 cal d15c2
+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
VI15c3P i15c3p 0 {vcm+vd15c3/2}
VI15c3M i15c3m 0 {vcm-vd15c3/2}
RI15c3P i15c3p v15c3p 50
RI15c3M i15c3m v15c3m 50
XS15c3 v15c3p v15c3m t15 t1 ck hi hi 0 0 cal d15c3
+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
VI15c4P i15c4p 0 {vcm+vd15c4/2}
VI15c4M i15c4m 0 {vcm-vd15c4/2}
RI15c4P i15c4p v15c4p 50
RI15c4M i15c4m v15c4m 50
XS15c4 v15c4p v15c4m t15 t1 ck 0 0 hi 0 cal d15c4
+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
VI15c5P i15c5p 0 {vcm+vd15c5/2}
VI15c5M i15c5m 0 {vcm-vd15c5/2}
RI15c5P i15c5p v15c5p 50
RI15c5M i15c5m v15c5m 50
XS15c5 v15c5p v15c5m t15 t1 ck hi 0 hi 0 cal d15c5
+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
VI15c6P i15c6p 0 {vcm+vd15c6/2}
VI15c6M i15c6m 0 {vcm-vd15c6/2}
RI15c6P i15c6p v15c6p 50
RI15c6M i15c6m v15c6m 50
XS15c6 v15c6p v15c6m t15 t1 ck 0 hi hi 0 cal d15c6
+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
VI15c7P i15c7p 0 {vcm+vd15c7/2}
VI15c7M i15c7m 0 {vcm-vd15c7/2}
RI15c7P i15c7p v15c7p 50
RI15c7M i15c7m v15c7m 50
XS15c7 v15c7p v15c7m t15 t1 ck hi hi hi 0 cal d15c7
+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
VI15c8P i15c8p 0 {vcm+vd15c8/2}
VI15c8M i15c8m 0 {vcm-vd15c8/2}
RI15c8P i15c8p v15c8p 50
RI15c8M i15c8m v15c8m 50
XS15c8 v15c8p v15c8m t15 t1 ck 0 0 0 hi cal d15c8
+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
VI15c9P i15c9p 0 {vcm+vd15c9/2}
VI15c9M i15c9m 0 {vcm-vd15c9/2}
RI15c9P i15c9p v15c9p 50
RI15c9M i15c9m v15c9m 50
XS15c9 v15c9p v15c9m t15 t1 ck hi 0 0 hi cal d15c9
+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
VI15c10P i15c10p 0 {vcm+vd15c10/2}
VI15c10M i15c10m 0 {vcm-vd15c10/2}
RI15c10P i15c10p v15c10p 50
RI15c10M i15c10m v15c10m 50
XS15c10 v15c10p v15c10m t15 t1 ck 0 hi 0 hi cal d15c10
+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
VI15c11P i15c11p 0 {vcm+vd15c11/2}
VI15c11M i15c11m 0 {vcm-vd15c11/2}
RI15c11P i15c11p v15c11p 50
RI15c11M i15c11m v15c11m 50
XS15c11 v15c11p v15c11m t15 t1 ck hi hi 0 hi cal d15c11
+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
VI15c12P i15c12p 0 {vcm+vd15c12/2}
VI15c12M i15c12m 0 {vcm-vd15c12/2}
RI15c12P i15c12p v15c12p 50
RI15c12M i15c12m v15c12m 50
XS15c12 v15c12p v15c12m t15 t1 ck 0 0 hi hi cal d15c12
+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
VI15c13P i15c13p 0 {vcm+vd15c13/2}
VI15c13M i15c13m 0 {vcm-vd15c13/2}
RI15c13P i15c13p v15c13p 50
RI15c13M i15c13m v15c13m 50
XS15c13 v15c13p v15c13m t15 t1 ck hi 0 hi hi cal d15c13
+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
VI15c14P i15c14p 0 {vcm+vd15c14/2}
VI15c14M i15c14m 0 {vcm-vd15c14/2}
RI15c14P i15c14p v15c14p 50
RI15c14M i15c14m v15c14m 50
XS15c14 v15c14p v15c14m t15 t1 ck 0 hi hi hi cal d15c14
+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture
VI15c15P i15c15p 0 {vcm+vd15c15/2}
VI15c15M i15c15m 0 {vcm-vd15c15/2}
RI15c15P i15c15p v15c15p 50
RI15c15M i15c15m v15c15m 50
XS15c15 v15c15p v15c15m t15 t1 ck hi hi hi hi cal d15c15
+ vbn vbc vbd vbdc avdd dvdd_pin 0 slice_fixture

* run constants for the control block
VPT   ptclk 0 {tclk}
RPT   ptclk 0 1meg
VPST  pstep 0 {step}
RPST  pstep 0 1meg
VPSP  pspan 0 {span}
RPSP  pspan 0 1meg

* Direct Newton never converges on this operating point, so it goes
* straight to gmin stepping (noopiter). The solver is KLU, as in the
* three-trip bench.
.options method=gear reltol=1e-4 klu noopiter
.save v(ptclk) v(pstep) v(pspan) v(dvdd_pin) v(t1) v(t15)
+ v(xs15c0.xs.l1p) v(xs15c0.xs.l1m) v(xs15c1.xs.l1p) v(xs15c1.xs.l1m) v(xs15c2.xs.l1p) v(xs15c2.xs.l1m) v(xs15c3.xs.l1p) v(xs15c3.xs.l1m)
+ v(xs15c4.xs.l1p) v(xs15c4.xs.l1m) v(xs15c5.xs.l1p) v(xs15c5.xs.l1m) v(xs15c6.xs.l1p) v(xs15c6.xs.l1m) v(xs15c7.xs.l1p) v(xs15c7.xs.l1m)
+ v(xs15c8.xs.l1p) v(xs15c8.xs.l1m) v(xs15c9.xs.l1p) v(xs15c9.xs.l1m) v(xs15c10.xs.l1p) v(xs15c10.xs.l1m) v(xs15c11.xs.l1p) v(xs15c11.xs.l1m)
+ v(xs15c12.xs.l1p) v(xs15c12.xs.l1m) v(xs15c13.xs.l1p) v(xs15c13.xs.l1m) v(xs15c14.xs.l1p) v(xs15c14.xs.l1m) v(xs15c15.xs.l1p) v(xs15c15.xs.l1m)

* The first decision is read at 1.75 periods, while the first latch's output
* stage holds it through the second sampling edge, as in the offset bench.
* With the extracted front end a slice at ss_cold within 0.1 mV of its
* threshold had not decided by 1.45 periods.
.tran 20p {1.78*tclk} 0 100p

.control
set num_threads=1

* Bisection state lives in the constants plot, because every run opens a
* new plot. Slice k holds code k.
run
let tclk = v(ptclk)[0]
let t = 1.75 * tclk
set tread = $&t
let dvdd = v(dvdd_pin)[0]
let step = v(pstep)[0]
let span = v(pspan)[0]
echo "tclk $&tclk" > trim.par
echo "dvdd $&dvdd" >> trim.par
let taps = v(t15)[0] - v(t1)[0]
echo "trip_v_15 $&taps" >> trim.par
echo "trip code vin l1" > trim.dat

* brackets
let codes = vector(16)
let centre = 0.35 + (7.5 - codes) * step
set first = $curplot
setplot const
let mid = {$first}.centre
let low = mid - {$first}.span
let high = mid + {$first}.span
setplot $first

* bisection, nine points, span / 256 final bracket
set point = 0
repeat 9
  if $point > 0
    let k = 0
    foreach trip 15
      foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let value = mid[$&k]
        alterparam vd{$trip}c{$code} = $&value
        let k = k + 1
      end
    end
    reset
    run
  end

  * first latch of each slice
  set now = $curplot
  let decided = vector(16) * 0
  let k = 0
  foreach trip 15
    foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let l1 = v(xs{$trip}c{$code}.xs.l1p) - v(xs{$trip}c{$code}.xs.l1m)
      let latch = 0
      meas tran latch find l1 at=$tread
      let value = const.mid[$&k]
      echo "$trip $code $&value $&latch" >> trim.dat
      let decided[$&k] = latch gt 0
      let k = k + 1
    end
  end

  * next inputs
  setplot const
  let up = {$now}.decided
  let high = up * mid + (1 - up) * high
  let low = up * low + (1 - up) * mid
  let mid = (low + high) / 2
  setplot $now
  let next = $point + 1
  set point = $&next
end
rusage totalcputime
.endc
.end
