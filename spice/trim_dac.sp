*==============================================================================
* trim_dac.sp    binary current trim DAC and reference switches
*==============================================================================

.subckt trim_dac C0 C1 C2 C3 VRPI VRMI VRP VRM VIP VIM CAL EN DACP DACM VBD
+ VBDC AVDD VSS

* binary sinks, 2.55 uA unit
* 4 um2 per unit for about 2% current mismatch (1 sigma). One instance a bit,
* because the kit draws one mismatch per instance and scales it with m, w and l.
XMU0    D0    VBD   FOOT  VSS  sg13_lv_nmos w=2u    l=2u
XMU1    D1    VBD   FOOT  VSS  sg13_lv_nmos w=2u    l=2u    m=2
XMU2    D2    VBD   FOOT  VSS  sg13_lv_nmos w=2u    l=2u    m=4
XMU3    D3    VBD   FOOT  VSS  sg13_lv_nmos w=2u    l=2u    m=8

* enable footer
XMFT    FOOT  EN    VSS   VSS  sg13_lv_nmos w=8u    l=0.13u

* steering, bit high to DACP
* Width follows the bit current, so every sink sees the same switch drop.
XMS0P   D0    C0    SP    VSS  sg13_lv_nmos w=0.5u  l=0.13u
XMS0M   D0    C0B   SM    VSS  sg13_lv_nmos w=0.5u  l=0.13u
XMS1P   D1    C1    SP    VSS  sg13_lv_nmos w=1u    l=0.13u
XMS1M   D1    C1B   SM    VSS  sg13_lv_nmos w=1u    l=0.13u
XMS2P   D2    C2    SP    VSS  sg13_lv_nmos w=2u    l=0.13u
XMS2M   D2    C2B   SM    VSS  sg13_lv_nmos w=2u    l=0.13u
XMS3P   D3    C3    SP    VSS  sg13_lv_nmos w=4u    l=0.13u
XMS3M   D3    C3B   SM    VSS  sg13_lv_nmos w=4u    l=0.13u

* output cascodes
* wide, so they stay saturated with DACP low in regeneration
XMOP    DACP  VBDC  SP    VSS  sg13_lv_nmos w=10u   l=0.5u  ng=2
XMOM    DACM  VBDC  SM    VSS  sg13_lv_nmos w=10u   l=0.5u  ng=2

* code complements
XMI0P   C0B   C0    AVDD  AVDD sg13_lv_pmos w=0.5u  l=0.13u
XMI0N   C0B   C0    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMI1P   C1B   C1    AVDD  AVDD sg13_lv_pmos w=0.5u  l=0.13u
XMI1N   C1B   C1    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMI2P   C2B   C2    AVDD  AVDD sg13_lv_pmos w=0.5u  l=0.13u
XMI2N   C2B   C2    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMI3P   C3B   C3    AVDD  AVDD sg13_lv_pmos w=0.5u  l=0.13u
XMI3N   C3B   C3    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u

* series reference switches, on with CAL low
* Both halves are weak near a 0.7 V tap at ss_cold, so the gate is wide (0.55 kohm there).
* At L 0.25 um the reference kick settled faster, but a full-scale step 0.1 ns
* after sampling overturned a trip 1 decision at ss_cold.
XMRPN   VRPI  CALB  VRP   VSS  sg13_lv_nmos w=24u   l=0.5u  ng=4
XMRPP   VRPI  CAL   VRP   AVDD sg13_lv_pmos w=48u   l=0.5u  ng=8
XMRMN   VRMI  CALB  VRM   VSS  sg13_lv_nmos w=24u   l=0.5u  ng=4
XMRMP   VRMI  CAL   VRM   AVDD sg13_lv_pmos w=48u   l=0.5u  ng=8

* shunt switches, on with CAL high
XMHPN   VIP   CAL   VRP   VSS  sg13_lv_nmos w=4u    l=0.5u
XMHPP   VIP   CALB  VRP   AVDD sg13_lv_pmos w=8u    l=0.5u  ng=2
XMHMN   VIM   CAL   VRM   VSS  sg13_lv_nmos w=4u    l=0.5u
XMHMP   VIM   CALB  VRM   AVDD sg13_lv_pmos w=8u    l=0.5u  ng=2

* CAL complement
XMICP   CALB  CAL   AVDD  AVDD sg13_lv_pmos w=2u    l=0.13u
XMICN   CALB  CAL   VSS   VSS  sg13_lv_nmos w=1u    l=0.13u

* reference gate decoupling
* 216 fF holds the decision-dependent kick under 1 mV
XCRP    VRP   VSS   cap_cmim w=12u  l=12u
XCRM    VRM   VSS   cap_cmim w=12u  l=12u

.ends trim_dac
