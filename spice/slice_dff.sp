*==============================================================================
* slice_dff.sp    static master-slave flip-flop, falling-edge capture
*==============================================================================

.subckt slice_dff D DB CK Q DVDD VSS

* local inverted clock
XMPC    clock_n    CK         DVDD       DVDD  sg13_lv_pmos w=0.6u  l=0.13u ng=1
XMNC    clock_n    CK         VSS        VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1

* master, transparent while CK is high
* Written from D and DB at once, like a memory cell. The master PMOS are kept
* at half the access width so the low side always wins.
XMNMD   master     CK         D          VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMNMB   master_b   CK         DB         VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMPM1   master     master_b   DVDD       DVDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMNM1   master     master_b   VSS        VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMPM2   master_b   master     DVDD       DVDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMNM2   master_b   master     VSS        VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1

* slave, transparent while CK is low
* The slave is flipped from the master's low side, whose NMOS is twice the
* slave PMOS. The master still dips when the slave opens (high node to 0.77 V
* at ss_cold, low node to 0.33 V at ff_hot), so keep the slave this small.
XMNSD   slave      clock_n    master     VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMNSB   slave_b    clock_n    master_b   VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMPS1   slave      slave_b    DVDD       DVDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMNS1   slave      slave_b    VSS        VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMPS2   slave_b    slave      DVDD       DVDD  sg13_lv_pmos w=0.3u  l=0.13u ng=1
XMNS2   slave_b    slave      VSS        VSS   sg13_lv_nmos w=0.3u  l=0.13u ng=1

* output driver
XMPQ    Q          slave_b    DVDD       DVDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1
XMNQ    Q          slave_b    VSS        VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1

.ends slice_dff
