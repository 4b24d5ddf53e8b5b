*==============================================================================
* front_end.sp    preamp-latch core with its trim DAC
*==============================================================================

.subckt front_end VIP VIM VRPI VRMI CK CKD C0 C1 C2 C3 CAL EN OUTP OUTM
+ VBN VBC VBD VBDC AVDD VSS

XDAC    C0 C1 C2 C3 VRPI VRMI VRP VRM VIP VIM CAL EN DACP DACM VBD VBDC
+       AVDD VSS trim_dac
XCORE   VIP VIM VRP VRM CK CKD OUTP OUTM DACP DACM VBN VBC EN AVDD VSS
+       preamp_latch

.ends front_end
