*==============================================================================
* cascode_shift.sp    clocked capacitor level shifter for VBC
*==============================================================================

.subckt cascode_shift VHI VLO VREP CK PD VBC AVDD VSS

* non-overlapping phases
* P1 samples VHI - VLO while CK is low, P2 stacks it on VREP while CK is high.
* PD holds both low.
XMKP    CKB   CK    AVDD  AVDD sg13_lv_pmos w=1u    l=0.13u
XMKN    CKB   CK    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u

XM1P1   N1A   CK    AVDD  AVDD sg13_lv_pmos w=2u    l=0.13u
XM1P2   N1B   D2    N1A   AVDD sg13_lv_pmos w=2u    l=0.13u
XM1P3   P1    PD    N1B   AVDD sg13_lv_pmos w=2u    l=0.13u
XM1N1   P1    CK    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XM1N2   P1    D2    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XM1N3   P1    PD    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u

XM2P1   N2A   CKB   AVDD  AVDD sg13_lv_pmos w=2u    l=0.13u
XM2P2   N2B   D1    N2A   AVDD sg13_lv_pmos w=2u    l=0.13u
XM2P3   P2    PD    N2B   AVDD sg13_lv_pmos w=2u    l=0.13u
XM2N1   P2    CKB   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XM2N2   P2    D1    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XM2N3   P2    PD    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u

* phase complements, which also set the non-overlap delay
XM1IP   P1B   P1    AVDD  AVDD sg13_lv_pmos w=1u    l=0.13u
XM1IN   P1B   P1    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XM1DP   D1    P1B   AVDD  AVDD sg13_lv_pmos w=1u    l=0.13u
XM1DN   D1    P1B   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XM2IP   P2B   P2    AVDD  AVDD sg13_lv_pmos w=1u    l=0.13u
XM2IN   P2B   P2    VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u
XM2DP   D2    P2B   AVDD  AVDD sg13_lv_pmos w=1u    l=0.13u
XM2DN   D2    P2B   VSS   VSS  sg13_lv_nmos w=0.5u  l=0.13u

* flying capacitor, about 0.5 pF
* Top plate on the VHI and VBC side, where the plate parasitic is small.
XCF     TOP   BOT   cap_cmim w=18u  l=18u
XWT     TOP   VSS   cparasitic c=5f
XWB     BOT   VSS   cparasitic c=20f

* sampling switches, P1
XMS1T   TOP   P1B   VHI   AVDD sg13_lv_pmos w=4u    l=0.13u
XMS1BP  BOT   P1B   VLO   AVDD sg13_lv_pmos w=4u    l=0.13u
XMS1BN  BOT   P1    VLO   VSS  sg13_lv_nmos w=4u    l=0.13u

* stacking switches, P2
* XMS2T has its own n-well on VBC, because VBC can sit above AVDD at low
* supply, where a well on AVDD would forward-bias its drain.
XMS2T   TOP   P2B   VBC   VBC  sg13_lv_pmos w=4u    l=0.13u
XMS2B   BOT   P2B   VREP  AVDD sg13_lv_pmos w=4u    l=0.13u

* power-down state
* VBC is held at AVDD, near its settled value, so the shifter starts with a
* small error and disturbs VHI and VLO little. The holding PMOS sits in the
* VBC well and is long, because its leakage is the only DC path from VBC here.
XMPP    PDB   PD    AVDD  AVDD sg13_lv_pmos w=0.5u  l=0.13u
XMPN    PDB   PD    VSS   VSS  sg13_lv_nmos w=0.3u  l=0.13u
XMCV    VBC   PDB   AVDD  VBC  sg13_lv_pmos w=0.5u  l=4u
XMCT    TOP   PD    VSS   VSS  sg13_lv_nmos w=0.5u  l=1u
XMCB    BOT   PD    VSS   VSS  sg13_lv_nmos w=0.5u  l=1u

.ends cascode_shift
