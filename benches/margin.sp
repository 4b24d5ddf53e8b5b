waktrim front end headroom margins
*==============================================================================
* margin.sp    Vds - Vdsat of the front end over trip and CM
*==============================================================================
* Device index printed with least_margin_device:
*   1 XMAI  2 XMAR  3 XMBI  4 XMBR  (pairs)
*   5 XMCM  6 XMCP  (cascodes)  7 XMXP  8 XMXM  (cross-coupled)
*   9 XMOP 10 XMOM  (DAC output cascodes)
* Phase printed with least_margin_phase: 0 track, 1 regeneration.
* A device is counted only while it carries 5 uA or more: the pairs are off in
* regeneration and the cross-coupled pair is off while tracking.

.param vdd=1.2 dvdd=1.2
.param trip=8 vcm=0.70 vdiff=10m code=8
.param tapp={0.5+0.025*trip} tapm={0.5+0.025*(16-trip)}

*------------------------------------------------------------------------------
* supplies and bias
*------------------------------------------------------------------------------
VAVDD   avdd  0     {vdd}
VDVDD   dvdd  0     {dvdd}
IREF    avdd  ibias 50u
VPD     pd    0     0
XBIAS   ibias pd vbn vbc vbd vbdc avdd 0 bias

* bias line wires
XWN     vbn   0     cparasitic c=200f
XWC     vbc   0     cparasitic c=200f
XWD     vbd   0     cparasitic c=200f
XWDC    vbdc  0     cparasitic c=200f

* gates of the other 29 slices (cgg at tt times 29)
XLN     vbn   0     cparasitic c=6.8p
XLC     vbc   0     cparasitic c=6.2p
XLD     vbd   0     cparasitic c=11.2p
XLDC    vbdc  0     cparasitic c=1.25p

*------------------------------------------------------------------------------
* inputs through 50 ohm, references through the tap resistance
*------------------------------------------------------------------------------
VINP    inps  0     {vcm+0.025*(trip-8)+vdiff/2}
VINM    inms  0     {vcm-0.025*(trip-8)-vdiff/2}
RINP    inps  vip   50
RINM    inms  vim   50
VTAPP   taps  0     {tapp+vcm-0.70}
VTAPM   tams  0     {tapm+vcm-0.70}
RTAPP   taps  vrpi  200
RTAPM   tams  vrmi  200

* 1 uA through each series switch to read its on-resistance
ITESTP  0     vrp   1u
ITESTM  0     vrm   1u

*------------------------------------------------------------------------------
* clocks, CK rises at 1 ns, CKD falls 125 ps after CK
*------------------------------------------------------------------------------
VCKS    cks   0     pulse(0 {dvdd} 0.97n 30p 30p 0.97n 2n)
VCDS    cds   0     pulse(0 {dvdd} 0.97n 30p 30p 1.095n 2n)
XCK1P   ck1   cks   dvdd  dvdd sg13_lv_pmos w=2u l=0.13u
XCK1N   ck1   cks   0     0    sg13_lv_nmos w=1u l=0.13u
XCK2P   ck    ck1   dvdd  dvdd sg13_lv_pmos w=6u l=0.13u
XCK2N   ck    ck1   0     0    sg13_lv_nmos w=3u l=0.13u
XCK3P   ckb   ck    dvdd  dvdd sg13_lv_pmos w=4u l=0.13u
XCK3N   ckb   ck    0     0    sg13_lv_nmos w=2u l=0.13u
XCD1P   cd1   cds   dvdd  dvdd sg13_lv_pmos w=2u l=0.13u
XCD1N   cd1   cds   0     0    sg13_lv_nmos w=1u l=0.13u
XCD2P   ckd   cd1   dvdd  dvdd sg13_lv_pmos w=6u l=0.13u
XCD2N   ckd   cd1   0     0    sg13_lv_nmos w=3u l=0.13u

*------------------------------------------------------------------------------
* static controls
*------------------------------------------------------------------------------
VC0     c0    0     {vdd*(code-2*floor(code/2))}
VC1     c1    0     {vdd*(floor(code/2)-2*floor(code/4))}
VC2     c2    0     {vdd*(floor(code/4)-2*floor(code/8))}
VC3     c3    0     {vdd*floor(code/8)}
VCAL    cal   0     0
VEN     en    0     {vdd}

*------------------------------------------------------------------------------
* front end and its L1 load
*------------------------------------------------------------------------------
XDAC    c0 c1 c2 c3 vrpi vrmi vrp vrm vip vim cal en dacp dacm vbd vbdc avdd 0
+       trim_dac
XCORE   vip vim vrp vrm ck ckd outp outm dacp dacm vbn vbc en avdd 0 preamp_latch
XL1     outp outm ckb l1p l1m dvdd 0 regen_latch
XWOP    outp  0     cparasitic c=2f
XWOM    outm  0     cparasitic c=2f

.control
set num_threads=1
let least = 1e3
let where_trip = 0
let where_cm = 0
let where_phase = 0
let where_device = 0
let ron_worst = 0
let pair_least = 1e3
let cascode_least = 1e3
let latch_least = 1e3
let dac_least = 1e3

foreach tripnum 1 8 15
  foreach cm 0.675 0.700 0.725
    alterparam trip = $tripnum
    alterparam vcm = $cm
    reset

    * device probes are tied to the loaded circuit, so they follow every reset
    save v(vrp) v(vrpi) v(vrm) v(vrmi)
    save @n.xcore.xmai.nsg13_lv_nmos[vsat] @n.xcore.xmai.nsg13_lv_nmos[ids]
    save @n.xcore.xmar.nsg13_lv_nmos[vsat] @n.xcore.xmar.nsg13_lv_nmos[ids]
    save @n.xcore.xmbi.nsg13_lv_nmos[vsat] @n.xcore.xmbi.nsg13_lv_nmos[ids]
    save @n.xcore.xmbr.nsg13_lv_nmos[vsat] @n.xcore.xmbr.nsg13_lv_nmos[ids]
    save @n.xcore.xmcm.nsg13_lv_nmos[vsat] @n.xcore.xmcm.nsg13_lv_nmos[ids]
    save @n.xcore.xmcp.nsg13_lv_nmos[vsat] @n.xcore.xmcp.nsg13_lv_nmos[ids]
    save @n.xcore.xmxp.nsg13_lv_nmos[vsat] @n.xcore.xmxp.nsg13_lv_nmos[ids]
    save @n.xcore.xmxm.nsg13_lv_nmos[vsat] @n.xcore.xmxm.nsg13_lv_nmos[ids]
    save @n.xdac.xmop.nsg13_lv_nmos[vsat] @n.xdac.xmop.nsg13_lv_nmos[ids]
    save @n.xdac.xmom.nsg13_lv_nmos[vsat] @n.xdac.xmom.nsg13_lv_nmos[ids]
    tran 2p 2n

    * uniform 2 ps grid, so a sample index is a time (475 is 0.95 ns, 950 is 1.9 ns)
    linearize

    * track margin just before CK rises, regeneration margin just before it falls
    let phase = 0
    foreach sample 475 950
      let caseleast = 1e3
      let index = 0
      foreach dev xcore.xmai xcore.xmar xcore.xmbi xcore.xmbr xcore.xmcm xcore.xmcp xcore.xmxp xcore.xmxm xdac.xmop xdac.xmom
        let index = index + 1
        let mval = @n.{$dev}.nsg13_lv_nmos[vsat][$sample]
        let ival = @n.{$dev}.nsg13_lv_nmos[ids][$sample]
        if abs(ival) >= 5e-6
          if index <= 4
            let pair_least = min(pair_least, mval)
          end
          if index = 5 | index = 6
            let cascode_least = min(cascode_least, mval)
          end
          if index = 7 | index = 8
            let latch_least = min(latch_least, mval)
          end
          if index >= 9
            let dac_least = min(dac_least, mval)
          end
          if mval < caseleast
            let caseleast = mval
          end
          if mval < least
            let least = mval
            let where_trip = $tripnum
            let where_cm = $cm*1000
            let where_phase = phase
            let where_device = index
          end
        end
      end
      let caseleast_mv = caseleast*1000
      let cm_mv = $cm*1000
      if phase = 0
        echo "margin_track_t{$tripnum}_cm{$&cm_mv}_mv = $&caseleast_mv"
      else
        echo "margin_regen_t{$tripnum}_cm{$&cm_mv}_mv = $&caseleast_mv"
      end
      let phase = phase + 1
    end

    let ronp = (v(vrp)[475] - v(vrpi)[475])/1u
    let ronm = (v(vrm)[475] - v(vrmi)[475])/1u
    if ronp > ron_worst
      let ron_worst = ronp
    end
    if ronm > ron_worst
      let ron_worst = ronm
    end
    destroy all
  end
end

let least_mv = least*1000
echo "least_margin_mv = $&least_mv"
echo "least_margin_trip = $&where_trip"
echo "least_margin_cm_mv = $&where_cm"
echo "least_margin_phase = $&where_phase"
echo "least_margin_device = $&where_device"
let pair_mv = pair_least*1000
let cascode_mv = cascode_least*1000
let latch_mv = latch_least*1000
let dac_mv = dac_least*1000
echo "least_pair_margin_mv = $&pair_mv"
echo "least_cascode_margin_mv = $&cascode_mv"
echo "least_latch_margin_mv = $&latch_mv"
echo "least_dac_margin_mv = $&dac_mv"
echo "switch_ron_ohm = $&ron_worst"
.endc
.end
