*==============================================================================
* host_ibias.sp    host-side 50 uA PMOS mirror into IBIAS
*==============================================================================
* The bench stands for the host as a 50 uA reference into a PMOS diode and a
* matched PMOS that sources the pin. L of 2 um keeps the copy within 1% of
* the reference over the pin's range.
.subckt host_ibias OUT SUP VSS
IREF    G     VSS   50u
XMHD    G     G     SUP   SUP  sg13_lv_pmos w=16u   l=2u    ng=4
XMHM    OUT   G     SUP   SUP  sg13_lv_pmos w=16u   l=2u    ng=4
.ends host_ibias
