waktrim resolve, one slice at trips 1, 8 and 15
*==============================================================================
* resolve.sp         small-input resolve time and late-step immunity
*==============================================================================
.param vdd=1.2 dvdd=1.2
.param tclk=2n
.param vcm=0.70
.param code=8
.param fs=0.4
.param small=5m
.param tr=50p
.param tck=0
.param tstop={14*tclk+tck}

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
* shifted by tck, the clock insertion delay to the core, which a first short
* run measures.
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
BIN1P in1p 0 v=vcm + 0.5*((1-v(small))*fs*v(sign) + v(small)*(-0.35 + small*v(sign)))
BIN1M in1m 0 v=vcm - 0.5*((1-v(small))*fs*v(sign) + v(small)*(-0.35 + small*v(sign)))
BIN8P in8p 0 v=vcm + 0.5*((1-v(small))*fs*v(sign) + v(small)*small*v(sign))
BIN8M in8m 0 v=vcm - 0.5*((1-v(small))*fs*v(sign) + v(small)*small*v(sign))
BIN15P in15p 0 v=vcm + 0.5*((1-v(small))*fs*v(sign) + v(small)*(0.35 + small*v(sign)))
BIN15M in15m 0 v=vcm - 0.5*((1-v(small))*fs*v(sign) + v(small)*(0.35 + small*v(sign)))
RIN1P in1p vin1p 50
RIN1M in1m vin1m 50
RIN8P in8p vin8p 50
RIN8M in8m vin8m 50
RIN15P in15p vin15p 50
RIN15M in15m vin15m 50

* slices
XS1   vin1p vin1m t1 t15 ck c0 c1 c2 c3 cal d1 vbn vbc vbd vbdc avdd dvdd_pin 0
+     slice_fixture
XS8   vin8p vin8m t8 t8 ck c0 c1 c2 c3 cal d8 vbn vbc vbd vbdc avdd dvdd_pin 0
+     slice_fixture
XS15  vin15p vin15m t15 t1 ck c0 c1 c2 c3 cal d15 vbn vbc vbd vbdc avdd dvdd_pin 0
+     slice_fixture

* run constant for the control block
VPT   ptclk 0 {tclk}
RPT   ptclk 0 1meg

.options method=gear reltol=1e-4
.save v(ptclk)
+ v(xs1.xs.ck) v(xs1.xs.l1p) v(xs1.xs.l1m)
+ v(xs8.xs.ck) v(xs8.xs.l1p) v(xs8.xs.l1m)
+ v(xs15.xs.ck) v(xs15.xs.l1p) v(xs15.xs.l1m)
.tran 20p {tstop}

.control
set num_threads=1

* insertion delay of the core clock
tran 20p 3n
let tclk = v(ptclk)[0]
let half = tclk / 2
meas tran tedge when v(xs8.xs.ck)=0.5 rise=1
let tck = tedge - half
alterparam tck = $&tck
reset
run
let tclk = v(ptclk)[0]
set wr_singlescale
set wr_vecnames
foreach trip 1 8 15
  let ck = v(xs{$trip}.xs.ck)
  let l1p = v(xs{$trip}.xs.l1p)
  let l1m = v(xs{$trip}.xs.l1m)
  wrdata resolve_{$trip}.dat ck l1p l1m
  echo "tclk $&tclk" > resolve_{$trip}.par
  echo "sample 2 1 small" >> resolve_{$trip}.par
  echo "sample 4 0 small" >> resolve_{$trip}.par
  echo "sample 6 1 step" >> resolve_{$trip}.par
  echo "sample 7 0 step" >> resolve_{$trip}.par
  echo "sample 8 1 step" >> resolve_{$trip}.par
  echo "sample 9 0 step" >> resolve_{$trip}.par
  echo "sample 10 1 step" >> resolve_{$trip}.par
  echo "sample 11 0 step" >> resolve_{$trip}.par
end
.endc
.end
