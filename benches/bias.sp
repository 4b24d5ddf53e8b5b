waktrim bias cell, IBIAS pin and branch currents
*==============================================================================
* bias.sp            IBIAS pin level, power-down current and bias branches
*==============================================================================
.include $ROOT/benches/host_ibias.sp

.param vdd=1.2

*------------------------------------------------------------------------------
* supplies, references and host source
*------------------------------------------------------------------------------
VAVDD   avdd  0     {vdd}
VREFP   vrefp 0     0.90
VREFN   vrefn 0     0.50
VBSUP   bsup  0     {vdd}
XHIB    isrc  bsup  0     host_ibias
VMIB    isrc  ibias 0
VPD     pd    0     0
XBIAS   ibias pd vrefp vrefn vbn vbc vbd vbdc avdd 0 bias

* bias line wires and the gates of 30 slices
XWN     vbn   0     cparasitic c=7p
XWC     vbc   0     cparasitic c=6.4p
XWD     vbd   0     cparasitic c=11.6p
XWDC    vbdc  0     cparasitic c=1.45p

.options method=gear reltol=1e-4

.control
set num_threads=1
set numdgt=6

* running
op
let pin_v = v(ibias)
let pin_ua = i(vmib) * 1e6
let vbn_v = v(vbn)
let vbc_v = v(vbc)
let vbd_v = v(vbd)
let vbdc_v = v(vbdc)
let cascode_gate_v = v(xbias.vcas)
let pin_branch_ua = @n.xbias.xmn0.nsg13_lv_nmos[ids] * 1e6
let cascode_branch_ua = @n.xbias.xmn5.nsg13_lv_nmos[ids] * 1e6
let mirror_branch_ua = @n.xbias.xmn1.nsg13_lv_nmos[ids] * 1e6
let replica_tail_ua = @n.xbias.xmqt.nsg13_lv_nmos[ids] * 1e6
let replica_split_ua = (@n.xbias.xmqa.nsg13_lv_nmos[ids] - @n.xbias.xmqb.nsg13_lv_nmos[ids]) * 1e6
let dac_reference_ua = @n.xbias.xmdd.nsg13_lv_nmos[ids] * 1e6
let top_gate_branch_ua = @n.xbias.xmp3.nsg13_lv_pmos[ids] * 1e6
let cascode_replica_ua = @n.xbias.xmp2.nsg13_lv_pmos[ids] * 1e6
let tail_replica_ua = @n.xbias.xmrs.nsg13_lv_nmos[ids] * 1e6
let replica_gate_split_mv = (v(xbias.qp) - v(xbias.qm)) * 1e3
let avdd_ua = -i(vavdd) * 1e6
echo "pin_v = $&pin_v"
echo "pin_ua = $&pin_ua"
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "vbd_v = $&vbd_v"
echo "vbdc_v = $&vbdc_v"
echo "cascode_gate_v = $&cascode_gate_v"
echo "pin_branch_ua = $&pin_branch_ua"
echo "cascode_branch_ua = $&cascode_branch_ua"
echo "mirror_branch_ua = $&mirror_branch_ua"
echo "replica_tail_ua = $&replica_tail_ua"
echo "replica_split_ua = $&replica_split_ua"
echo "dac_reference_ua = $&dac_reference_ua"
echo "top_gate_branch_ua = $&top_gate_branch_ua"
echo "cascode_replica_ua = $&cascode_replica_ua"
echo "tail_replica_ua = $&tail_replica_ua"
echo "replica_gate_split_mv = $&replica_gate_split_mv"
echo "avdd_ua = $&avdd_ua"

* powered down, the host source still on
let pd_high = v(avdd)
alter vpd dc = $&pd_high
op
let pd_pin_na = i(vmib) * 1e9
let pd_avdd_na = -i(vavdd) * 1e9
echo "pd_pin_na = $&pd_pin_na"
echo "pd_avdd_na = $&pd_avdd_na"
rusage totalcputime
.endc
.end
