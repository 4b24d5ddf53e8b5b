waktrim trim, one slice at trips 1, 8 and 15, threshold at each code
*==============================================================================
* trim.sp            trim DAC step at every code, trips 1, 8 and 15
*==============================================================================
.param vdd=1.2 dvdd=1.2
.param tclk=2n
.param vcm=0.70
.param step=4m
.param delta=15m
.param tblock={4*tclk}
.param t0={tclk}
.param tstop={t0+16*tblock}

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

* code counts up one step a block of four cycles
VC0   c0 0 pulse(0 {dvdd} {t0+tblock}   100p 100p {tblock-100p}   {2*tblock})
VC1   c1 0 pulse(0 {dvdd} {t0+2*tblock} 100p 100p {2*tblock-100p} {4*tblock})
VC2   c2 0 pulse(0 {dvdd} {t0+4*tblock} 100p 100p {4*tblock-100p} {8*tblock})
VC3   c3 0 pulse(0 {dvdd} {t0+8*tblock} 100p 100p {8*tblock-100p} {16*tblock})
VCAL  cal 0 0

* input within a block: -3 delta, -delta, -3 delta, +delta
* The inputs sit around the expected threshold of each code. A delta of 15 mV
* keeps a threshold up to 25 mV from its expected place inside the fit range.
* Each probe follows a low decision, so the core's residue of the previous
* decision is the same for both probes of a code.
VQ1   q1 0 pulse(0 1 {t0+tclk}   100p 100p {tclk-100p} {tblock})
VQ3   q3 0 pulse(0 1 {t0+3*tclk} 100p 100p {tclk-100p} {tblock})

* clock
VCLK  clks 0 pulse(0 {dvdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
RCLK  clks ck 50

* inputs follow the expected threshold of each code, 50 ohm per side
.param shift='7.5*step - 3*delta'
BIN1P in1p 0 v=vcm + 0.5*(-0.35 + shift) - 0.5*step*(v(c0)+2*v(c1)+4*v(c2)+8*v(c3))/dvdd + 0.5*delta*(2*v(q1)+4*v(q3))
BIN1M in1m 0 v=vcm - 0.5*(-0.35 + shift) + 0.5*step*(v(c0)+2*v(c1)+4*v(c2)+8*v(c3))/dvdd - 0.5*delta*(2*v(q1)+4*v(q3))
BIN8P in8p 0 v=vcm + 0.5*shift - 0.5*step*(v(c0)+2*v(c1)+4*v(c2)+8*v(c3))/dvdd + 0.5*delta*(2*v(q1)+4*v(q3))
BIN8M in8m 0 v=vcm - 0.5*shift + 0.5*step*(v(c0)+2*v(c1)+4*v(c2)+8*v(c3))/dvdd - 0.5*delta*(2*v(q1)+4*v(q3))
BIN15P in15p 0 v=vcm + 0.5*(0.35 + shift) - 0.5*step*(v(c0)+2*v(c1)+4*v(c2)+8*v(c3))/dvdd + 0.5*delta*(2*v(q1)+4*v(q3))
BIN15M in15m 0 v=vcm - 0.5*(0.35 + shift) + 0.5*step*(v(c0)+2*v(c1)+4*v(c2)+8*v(c3))/dvdd - 0.5*delta*(2*v(q1)+4*v(q3))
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

* run constants for the control block
VPT   ptclk 0 {tclk}
RPT   ptclk 0 1meg
VPB   ptblock 0 {tblock}
RPB   ptblock 0 1meg

.options method=gear reltol=1e-4
.save v(vin1p) v(vin1m) v(vin8p) v(vin8m) v(vin15p) v(vin15m)
+ v(xs1.xs.outp) v(xs1.xs.outm) v(xs8.xs.outp) v(xs8.xs.outm)
+ v(xs15.xs.outp) v(xs15.xs.outm) v(xs8.xs.ck) v(ptclk) v(ptblock)
.tran 20p {tstop}

.control
set num_threads=1
run
let tclk = v(ptclk)[0]
let tblock = v(ptblock)[0]
let half = tclk / 2
meas tran tedge when v(xs8.xs.ck)=0.5 rise=1
let tck = tedge - half
echo "trip code vin vout" > trim.dat
foreach trip 1 8 15
  let vdiff{$trip} = v(vin{$trip}p) - v(vin{$trip}m)
  let core{$trip} = v(xs{$trip}.xs.outp) - v(xs{$trip}.xs.outm)
end

* core output 20 ps before each probe's sampling edge at the core
foreach trip 1 8 15
  let code = 0
  while code < 16
    let probe = 1
    while probe < 4
      let t = tclk + code * tblock + (probe + 0.5) * tclk + tck - 20e-12
      meas tran vin find vdiff{$trip} at=$&t
      meas tran vout find core{$trip} at=$&t
      echo "$trip $&code $&vin $&vout" >> trim.dat
      let probe = probe + 2
    end
    let code = code + 1
  end
end
rusage totalcputime
.endc
.end
