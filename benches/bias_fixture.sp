*==============================================================================
* bias_fixture.sp    ladder, bias and references for slice benches
*==============================================================================
* Bias lines carry the wire of the whole macro but the gate load of the
* slices in the deck only.
.include host_ibias.sp

.subckt bias_fixture T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
+ VBN VBC VBD VBDC AVDD VSS
VREFP VREFP VSS 0.90
VREFN VREFN VSS 0.50
XLAD  VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 VSS ladder

VBSUP BSUP VSS {vdd}
XHIB  IBIAS BSUP VSS host_ibias
VPD   PD VSS 0
XBIAS IBIAS PD VREFP VREFN VBN VBC VBD VBDC AVDD VSS bias

XWBN  VBN  VSS cparasitic c=200f
XWBC  VBC  VSS cparasitic c=200f
XWBD  VBD  VSS cparasitic c=200f
XWBDC VBDC VSS cparasitic c=200f
.ends bias_fixture
