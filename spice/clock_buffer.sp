*==============================================================================
* clock_buffer.sp    gated complementary clock driver with delayed CKD
*==============================================================================

.subckt clock_buffer CKIN EN CK CKB CKD DVDD VSS drive=1

* enable gate, gated_b = nand(CKIN, EN)
* Small, because the root drives 30 of these pins on the spine.
XMPG1   gated_b    CKIN       DVDD       DVDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMPG2   gated_b    EN         DVDD       DVDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMNG1   gated_b    CKIN       gate_mid   VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMNG2   gate_mid   EN         VSS        VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1

* common predriver
XMP1    clock      gated_b    DVDD       DVDD  sg13_lv_pmos w={1.6u*drive} l=0.13u ng=1
XMN1    clock      gated_b    VSS        VSS   sg13_lv_nmos w={0.8u*drive} l=0.13u ng=1

* CK branch, two inversions
XMPK2   ck_2       clock      DVDD       DVDD  sg13_lv_pmos w={2u*drive}   l=0.13u ng=1
XMNK2   ck_2       clock      VSS        VSS   sg13_lv_nmos w={1u*drive}   l=0.13u ng=1
XMPK3   CK         ck_2       DVDD       DVDD  sg13_lv_pmos w={6u*drive}   l=0.13u ng=2
XMNK3   CK         ck_2       VSS        VSS   sg13_lv_nmos w={3u*drive}   l=0.13u ng=2

* CKB branch, pass gate and one inversion
* The always-on pass gate stands in for the missing inversion. Without it
* CKB led CK by 60 ps at tt.
XMNT    ckb_in     DVDD       clock      VSS   sg13_lv_nmos w={0.4u*drive} l=0.13u ng=1
XMPT    ckb_in     VSS        clock      DVDD  sg13_lv_pmos w={0.8u*drive} l=0.13u ng=1
XMPB    CKB        ckb_in     DVDD       DVDD  sg13_lv_pmos w={2.5u*drive} l=0.13u ng=1
XMNB    CKB        ckb_in     VSS        VSS   sg13_lv_nmos w={1.6u*drive} l=0.13u ng=1

* CKD branch
* delay_b falls at once when CK rises but rises slowly through the weak,
* lengthened PMOS, so CKD falls about 130 ps after CK at ss_cold. The delay
* moves by about 30 ps for 0.1 um of this PMOS width at ss_cold.
XMPD1   delay_b    clock      DVDD       DVDD  sg13_lv_pmos w=0.55u l=0.2u  ng=1
XMND1   delay_b    clock      VSS        VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMPD2   CKD        delay_b    DVDD       DVDD  sg13_lv_pmos w={3u*drive}   l=0.13u ng=1
XMND2   CKD        delay_b    VSS        VSS   sg13_lv_nmos w={1.5u*drive} l=0.13u ng=1

.ends clock_buffer
