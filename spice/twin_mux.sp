*==============================================================================
* twin_mux.sp    twin select decode and output mux
*==============================================================================

.subckt twin_mux DA DB SEL PD ENA ENB DOUT DVDD VSS

* ENA = nor(PD, SEL)
XMPA1   ena_mid    PD         DVDD       DVDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMPA2   ENA        SEL        ena_mid    DVDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMNA1   ENA        PD         VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMNA2   ENA        SEL        VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1

* ENB = !PD & SEL
* The PMOS passes SEL itself while PD is low. ENA pulls ENB fully low when SEL
* is low, so no level is lost and no device fights another.
XMPB    ENB        PD         SEL        DVDD  sg13_lv_pmos w=2u    l=0.13u ng=1
XMNB1   ENB        PD         VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1
XMNB2   ENB        ENA        VSS        VSS   sg13_lv_nmos w=0.5u  l=0.13u ng=1

* dout_b = aoi22(DA, ENA, DB, ENB)
XMPA    aoi_mid    DA         DVDD       DVDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1
XMPE    aoi_mid    ENA        DVDD       DVDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1
XMPD    dout_b     DB         aoi_mid    DVDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1
XMPF    dout_b     ENB        aoi_mid    DVDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1
XMNA    dout_b     DA         a_mid      VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMNE    a_mid      ENA        VSS        VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMND    dout_b     DB         b_mid      VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1
XMNF    b_mid      ENB        VSS        VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1

* output driver
XMPO    DOUT       dout_b     DVDD       DVDD  sg13_lv_pmos w=1.2u  l=0.13u ng=1
XMNO    DOUT       dout_b     VSS        VSS   sg13_lv_nmos w=0.6u  l=0.13u ng=1

.ends twin_mux
