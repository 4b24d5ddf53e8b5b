waktrim kick, whole ADC, reference gates at the sampling instants
*==============================================================================
* kick.sp            decision-dependent kick at the sampling instant
*==============================================================================
.param vdd=1.2 dvdd=1.2
.param tclk=2n
.param code=8
.param tstop=33.2n

.include $ROOT/spice/front_end.sp
.include $ROOT/spice/comparator.sp
.include $ROOT/spice/trip_point.sp
.include $ROOT/spice/waktrim.sp
.include $ROOT/benches/host_ibias.sp

* supplies and references
VAVDD avdd 0 {vdd}
VDVDD dvdd_pin 0 {dvdd}
VREFP vrefp 0 0.90
VREFN vrefn 0 0.50
VBSUP bsup 0 {vdd}
XHIB  ibias bsup 0 host_ibias

* static pins, twin A running at code 8, twin B powered down by SEL low
VLO   lo 0 0
VPD   pd 0 0
VCAL  cal 0 0
VCA0  ca0 0 {dvdd*(code-2*floor(code/2))}
VCA1  ca1 0 {dvdd*(floor(code/2)-2*floor(code/4))}
VCA2  ca2 0 {dvdd*(floor(code/4)-2*floor(code/8))}
VCA3  ca3 0 {dvdd*floor(code/8)}
VCB0  cb0 0 0
VCB1  cb1 0 0
VCB2  cb2 0 0
VCB3  cb3 0 {dvdd}

* clock, 30 ps edges through 50 ohm
VCLK  clks 0 pulse(0 {dvdd} {tclk/2} 30p 30p {tclk/2-30p} {tclk})
RCLK  clks clk 50

* input levels at the 16 sampling edges, differential in mV:
*   -25 -25 -25 -25 | -400 +400 -400 | +325 +400 +325 | -325 -400 -325 |
*   -125 +125 -125
* four settling edges, full-scale steps both ways, codes 14 and 1 after each
* full scale, then a short staircase up and down. Every level after the
* settling edges is met twice or more after different previous decisions.
* The reference gates drift for several cycles after the clock starts. With
* one and two settling edges the worst pair at tt held the first judged edge
* and read 1.65 and 1.08 mV, against 0.74 mV for the later pairs, so four
* are run. The levels sit half an LSB from the trip
* points. Each changes 0.9 ns after the bench clock edge, while the core
* regenerates with its pairs off. CK reaches the core through the clock root,
* spine and slice buffer 0.52 ns after the bench clock at tt and 0.83 ns at
* ss_cold, so the step follows the sampling edge by 0.38 and 0.07 ns, and
* the post script checks every decision against the input.
VINP  vinps 0 pwl(0 0.6875 7.90n 0.6875 8.00n 0.5000 9.90n 0.5000
+ 10.00n 0.9000 11.90n 0.9000 12.00n 0.5000 13.90n 0.5000 14.00n 0.8625
+ 15.90n 0.8625 16.00n 0.9000 17.90n 0.9000 18.00n 0.8625 19.90n 0.8625
+ 20.00n 0.5375 21.90n 0.5375 22.00n 0.5000 23.90n 0.5000 24.00n 0.5375
+ 25.90n 0.5375 26.00n 0.6375 27.90n 0.6375 28.00n 0.7625 29.90n 0.7625
+ 30.00n 0.6375)
VINM  vinms 0 pwl(0 0.7125 7.90n 0.7125 8.00n 0.9000 9.90n 0.9000
+ 10.00n 0.5000 11.90n 0.5000 12.00n 0.9000 13.90n 0.9000 14.00n 0.5375
+ 15.90n 0.5375 16.00n 0.5000 17.90n 0.5000 18.00n 0.5375 19.90n 0.5375
+ 20.00n 0.8625 21.90n 0.8625 22.00n 0.9000 23.90n 0.9000 24.00n 0.8625
+ 25.90n 0.8625 26.00n 0.7625 27.90n 0.7625 28.00n 0.6375 29.90n 0.6375
+ 30.00n 0.7625)
RINP  vinps vinp 50
RINM  vinms vinm 50

* macro and output loads
XADC vinp vinm vrefp vrefn clk ibias pd cal
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1
+ ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3
+ ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1 ca2 ca3 ca0 ca1
+ ca2 ca3 ca0 ca1 ca2 ca3
+ cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1
+ cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3
+ cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1 cb2 cb3 cb0 cb1
+ cb2 cb3 cb0 cb1 cb2 cb3
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 avdd dvdd_pin 0 waktrim
XCL1  d1   0 cparasitic c=10f
XCL2  d2   0 cparasitic c=10f
XCL3  d3   0 cparasitic c=10f
XCL4  d4   0 cparasitic c=10f
XCL5  d5   0 cparasitic c=10f
XCL6  d6   0 cparasitic c=10f
XCL7  d7   0 cparasitic c=10f
XCL8  d8   0 cparasitic c=10f
XCL9  d9   0 cparasitic c=10f
XCL10 d10  0 cparasitic c=10f
XCL11 d11  0 cparasitic c=10f
XCL12 d12  0 cparasitic c=10f
XCL13 d13  0 cparasitic c=10f
XCL14 d14  0 cparasitic c=10f
XCL15 d15  0 cparasitic c=10f

* run constant for the post script
VPTCLK ptclk 0 {tclk}
RPTCLK ptclk 0 1meg

* Same solver settings as the ramp bench, for the same CPU reason.
.options method=gear reltol=1e-3 klu
.tran 20p {tstop} 0 100p
.save v(vinp) v(vinm) v(xadc.xtp1.xa.ck) v(xadc.xtp1.xa.xfe.vrp)
+ v(xadc.xtp1.xa.xfe.vrm) v(xadc.vinp_1) v(xadc.vinm_1) v(xadc.xtp1.xa.outp)
+ v(xadc.xtp1.xa.outm) v(xadc.xtp2.xa.ck) v(xadc.xtp2.xa.xfe.vrp)
+ v(xadc.xtp2.xa.xfe.vrm) v(xadc.vinp_2) v(xadc.vinm_2) v(xadc.xtp2.xa.outp)
+ v(xadc.xtp2.xa.outm) v(xadc.xtp3.xa.ck) v(xadc.xtp3.xa.xfe.vrp)
+ v(xadc.xtp3.xa.xfe.vrm) v(xadc.vinp_3) v(xadc.vinm_3) v(xadc.xtp3.xa.outp)
+ v(xadc.xtp3.xa.outm) v(xadc.xtp4.xa.ck) v(xadc.xtp4.xa.xfe.vrp)
+ v(xadc.xtp4.xa.xfe.vrm) v(xadc.vinp_4) v(xadc.vinm_4) v(xadc.xtp4.xa.outp)
+ v(xadc.xtp4.xa.outm) v(xadc.xtp5.xa.ck) v(xadc.xtp5.xa.xfe.vrp)
+ v(xadc.xtp5.xa.xfe.vrm) v(xadc.vinp_5) v(xadc.vinm_5) v(xadc.xtp5.xa.outp)
+ v(xadc.xtp5.xa.outm) v(xadc.xtp6.xa.ck) v(xadc.xtp6.xa.xfe.vrp)
+ v(xadc.xtp6.xa.xfe.vrm) v(xadc.vinp_6) v(xadc.vinm_6) v(xadc.xtp6.xa.outp)
+ v(xadc.xtp6.xa.outm) v(xadc.xtp7.xa.ck) v(xadc.xtp7.xa.xfe.vrp)
+ v(xadc.xtp7.xa.xfe.vrm) v(xadc.vinp_7) v(xadc.vinm_7) v(xadc.xtp7.xa.outp)
+ v(xadc.xtp7.xa.outm) v(xadc.xtp8.xa.ck) v(xadc.xtp8.xa.xfe.vrp)
+ v(xadc.xtp8.xa.xfe.vrm) v(vinp) v(vinm) v(xadc.xtp8.xa.outp)
+ v(xadc.xtp8.xa.outm) v(xadc.xtp9.xa.ck) v(xadc.xtp9.xa.xfe.vrp)
+ v(xadc.xtp9.xa.xfe.vrm) v(xadc.vinp_9) v(xadc.vinm_9) v(xadc.xtp9.xa.outp)
+ v(xadc.xtp9.xa.outm) v(xadc.xtp10.xa.ck) v(xadc.xtp10.xa.xfe.vrp)
+ v(xadc.xtp10.xa.xfe.vrm) v(xadc.vinp_10) v(xadc.vinm_10)
+ v(xadc.xtp10.xa.outp) v(xadc.xtp10.xa.outm) v(xadc.xtp11.xa.ck)
+ v(xadc.xtp11.xa.xfe.vrp) v(xadc.xtp11.xa.xfe.vrm) v(xadc.vinp_11)
+ v(xadc.vinm_11) v(xadc.xtp11.xa.outp) v(xadc.xtp11.xa.outm)
+ v(xadc.xtp12.xa.ck) v(xadc.xtp12.xa.xfe.vrp) v(xadc.xtp12.xa.xfe.vrm)
+ v(xadc.vinp_12) v(xadc.vinm_12) v(xadc.xtp12.xa.outp) v(xadc.xtp12.xa.outm)
+ v(xadc.xtp13.xa.ck) v(xadc.xtp13.xa.xfe.vrp) v(xadc.xtp13.xa.xfe.vrm)
+ v(xadc.vinp_13) v(xadc.vinm_13) v(xadc.xtp13.xa.outp) v(xadc.xtp13.xa.outm)
+ v(xadc.xtp14.xa.ck) v(xadc.xtp14.xa.xfe.vrp) v(xadc.xtp14.xa.xfe.vrm)
+ v(xadc.vinp_14) v(xadc.vinm_14) v(xadc.xtp14.xa.outp) v(xadc.xtp14.xa.outm)
+ v(xadc.xtp15.xa.ck) v(xadc.xtp15.xa.xfe.vrp) v(xadc.xtp15.xa.xfe.vrm)
+ v(xadc.vinp_15) v(xadc.vinm_15) v(xadc.xtp15.xa.outp) v(xadc.xtp15.xa.outm)
+ v(ptclk)

.control
set num_threads=1
run
let vinp = v(vinp)
let vinm = v(vinm)
let ck1 = v(xadc.xtp1.xa.ck)
let vrp1 = v(xadc.xtp1.xa.xfe.vrp)
let vrm1 = v(xadc.xtp1.xa.xfe.vrm)
let vip1 = v(xadc.vinp_1)
let vim1 = v(xadc.vinm_1)
let core1 = v(xadc.xtp1.xa.outp) - v(xadc.xtp1.xa.outm)
let ck2 = v(xadc.xtp2.xa.ck)
let vrp2 = v(xadc.xtp2.xa.xfe.vrp)
let vrm2 = v(xadc.xtp2.xa.xfe.vrm)
let vip2 = v(xadc.vinp_2)
let vim2 = v(xadc.vinm_2)
let core2 = v(xadc.xtp2.xa.outp) - v(xadc.xtp2.xa.outm)
let ck3 = v(xadc.xtp3.xa.ck)
let vrp3 = v(xadc.xtp3.xa.xfe.vrp)
let vrm3 = v(xadc.xtp3.xa.xfe.vrm)
let vip3 = v(xadc.vinp_3)
let vim3 = v(xadc.vinm_3)
let core3 = v(xadc.xtp3.xa.outp) - v(xadc.xtp3.xa.outm)
let ck4 = v(xadc.xtp4.xa.ck)
let vrp4 = v(xadc.xtp4.xa.xfe.vrp)
let vrm4 = v(xadc.xtp4.xa.xfe.vrm)
let vip4 = v(xadc.vinp_4)
let vim4 = v(xadc.vinm_4)
let core4 = v(xadc.xtp4.xa.outp) - v(xadc.xtp4.xa.outm)
let ck5 = v(xadc.xtp5.xa.ck)
let vrp5 = v(xadc.xtp5.xa.xfe.vrp)
let vrm5 = v(xadc.xtp5.xa.xfe.vrm)
let vip5 = v(xadc.vinp_5)
let vim5 = v(xadc.vinm_5)
let core5 = v(xadc.xtp5.xa.outp) - v(xadc.xtp5.xa.outm)
let ck6 = v(xadc.xtp6.xa.ck)
let vrp6 = v(xadc.xtp6.xa.xfe.vrp)
let vrm6 = v(xadc.xtp6.xa.xfe.vrm)
let vip6 = v(xadc.vinp_6)
let vim6 = v(xadc.vinm_6)
let core6 = v(xadc.xtp6.xa.outp) - v(xadc.xtp6.xa.outm)
let ck7 = v(xadc.xtp7.xa.ck)
let vrp7 = v(xadc.xtp7.xa.xfe.vrp)
let vrm7 = v(xadc.xtp7.xa.xfe.vrm)
let vip7 = v(xadc.vinp_7)
let vim7 = v(xadc.vinm_7)
let core7 = v(xadc.xtp7.xa.outp) - v(xadc.xtp7.xa.outm)
let ck8 = v(xadc.xtp8.xa.ck)
let vrp8 = v(xadc.xtp8.xa.xfe.vrp)
let vrm8 = v(xadc.xtp8.xa.xfe.vrm)
let vip8 = v(vinp)
let vim8 = v(vinm)
let core8 = v(xadc.xtp8.xa.outp) - v(xadc.xtp8.xa.outm)
let ck9 = v(xadc.xtp9.xa.ck)
let vrp9 = v(xadc.xtp9.xa.xfe.vrp)
let vrm9 = v(xadc.xtp9.xa.xfe.vrm)
let vip9 = v(xadc.vinp_9)
let vim9 = v(xadc.vinm_9)
let core9 = v(xadc.xtp9.xa.outp) - v(xadc.xtp9.xa.outm)
let ck10 = v(xadc.xtp10.xa.ck)
let vrp10 = v(xadc.xtp10.xa.xfe.vrp)
let vrm10 = v(xadc.xtp10.xa.xfe.vrm)
let vip10 = v(xadc.vinp_10)
let vim10 = v(xadc.vinm_10)
let core10 = v(xadc.xtp10.xa.outp) - v(xadc.xtp10.xa.outm)
let ck11 = v(xadc.xtp11.xa.ck)
let vrp11 = v(xadc.xtp11.xa.xfe.vrp)
let vrm11 = v(xadc.xtp11.xa.xfe.vrm)
let vip11 = v(xadc.vinp_11)
let vim11 = v(xadc.vinm_11)
let core11 = v(xadc.xtp11.xa.outp) - v(xadc.xtp11.xa.outm)
let ck12 = v(xadc.xtp12.xa.ck)
let vrp12 = v(xadc.xtp12.xa.xfe.vrp)
let vrm12 = v(xadc.xtp12.xa.xfe.vrm)
let vip12 = v(xadc.vinp_12)
let vim12 = v(xadc.vinm_12)
let core12 = v(xadc.xtp12.xa.outp) - v(xadc.xtp12.xa.outm)
let ck13 = v(xadc.xtp13.xa.ck)
let vrp13 = v(xadc.xtp13.xa.xfe.vrp)
let vrm13 = v(xadc.xtp13.xa.xfe.vrm)
let vip13 = v(xadc.vinp_13)
let vim13 = v(xadc.vinm_13)
let core13 = v(xadc.xtp13.xa.outp) - v(xadc.xtp13.xa.outm)
let ck14 = v(xadc.xtp14.xa.ck)
let vrp14 = v(xadc.xtp14.xa.xfe.vrp)
let vrm14 = v(xadc.xtp14.xa.xfe.vrm)
let vip14 = v(xadc.vinp_14)
let vim14 = v(xadc.vinm_14)
let core14 = v(xadc.xtp14.xa.outp) - v(xadc.xtp14.xa.outm)
let ck15 = v(xadc.xtp15.xa.ck)
let vrp15 = v(xadc.xtp15.xa.xfe.vrp)
let vrm15 = v(xadc.xtp15.xa.xfe.vrm)
let vip15 = v(xadc.vinp_15)
let vim15 = v(xadc.vinm_15)
let core15 = v(xadc.xtp15.xa.outp) - v(xadc.xtp15.xa.outm)
set wr_singlescale
set wr_vecnames
wrdata kick.dat vinp vinm ck1 vrp1 vrm1 vip1 vim1 core1 ck2 vrp2 vrm2 vip2
+ vim2 core2 ck3 vrp3 vrm3 vip3 vim3 core3 ck4 vrp4 vrm4 vip4 vim4 core4 ck5
+ vrp5 vrm5 vip5 vim5 core5 ck6 vrp6 vrm6 vip6 vim6 core6 ck7 vrp7 vrm7 vip7
+ vim7 core7 ck8 vrp8 vrm8 vip8 vim8 core8 ck9 vrp9 vrm9 vip9 vim9 core9 ck10
+ vrp10 vrm10 vip10 vim10 core10 ck11 vrp11 vrm11 vip11 vim11 core11 ck12
+ vrp12 vrm12 vip12 vim12 core12 ck13 vrp13 vrm13 vip13 vim13 core13 ck14
+ vrp14 vrm14 vip14 vim14 core14 ck15 vrp15 vrm15 vip15 vim15 core15
let period = v(ptclk)[0]
echo "tclk $&period" > kick.par
echo "first 4" >> kick.par
echo "levels -0.025 -0.025 -0.025 -0.025 -0.4 0.4 -0.4 0.325 0.4 0.325 -0.325 -0.4 -0.325 -0.125 0.125 -0.125" >> kick.par
rusage all
.endc
.end
