* Redvane analog top
.subckt rv_analog VDDA VDDD VSS EXC_P EXC_N PICK_P PICK_N VREFP VREFN IBIAS
+ TRIM_IPK5 TRIM_IPK4 TRIM_IPK3 TRIM_IPK2 TRIM_IPK1 TRIM_IPK0
+ TRIM_VOS5 TRIM_VOS4 TRIM_VOS3 TRIM_VOS2 TRIM_VOS1 TRIM_VOS0
+ EN_A REFSEL CLAMP DIR PRESET CMP

* level shifters into the 3.3 V domain
xup_en      VDDA VDDD VSS EN_A      en_hv      en_hv_b      rv_lvlup
xup_refsel  VDDA VDDD VSS REFSEL    refsel_hv  refsel_hv_b  rv_lvlup
xup_clamp   VDDA VDDD VSS CLAMP     clamp_hv   clamp_hv_b   rv_lvlup
xup_dir     VDDA VDDD VSS DIR       dir_hv     dir_hv_b     rv_lvlup
xup_preset  VDDA VDDD VSS PRESET    preset_hv  preset_hv_b  rv_lvlup
xup_ipk5    VDDA VDDD VSS TRIM_IPK5 ipk5_hv    ipk5_hv_b    rv_lvlup
xup_ipk4    VDDA VDDD VSS TRIM_IPK4 ipk4_hv    ipk4_hv_b    rv_lvlup
xup_ipk3    VDDA VDDD VSS TRIM_IPK3 ipk3_hv    ipk3_hv_b    rv_lvlup
xup_ipk2    VDDA VDDD VSS TRIM_IPK2 ipk2_hv    ipk2_hv_b    rv_lvlup
xup_ipk1    VDDA VDDD VSS TRIM_IPK1 ipk1_hv    ipk1_hv_b    rv_lvlup
xup_ipk0    VDDA VDDD VSS TRIM_IPK0 ipk0_hv    ipk0_hv_b    rv_lvlup
xup_vos5    VDDA VDDD VSS TRIM_VOS5 vos5_hv    vos5_hv_b    rv_lvlup
xup_vos4    VDDA VDDD VSS TRIM_VOS4 vos4_hv    vos4_hv_b    rv_lvlup
xup_vos3    VDDA VDDD VSS TRIM_VOS3 vos3_hv    vos3_hv_b    rv_lvlup
xup_vos2    VDDA VDDD VSS TRIM_VOS2 vos2_hv    vos2_hv_b    rv_lvlup
xup_vos1    VDDA VDDD VSS TRIM_VOS1 vos1_hv    vos1_hv_b    rv_lvlup
xup_vos0    VDDA VDDD VSS TRIM_VOS0 vos0_hv    vos0_hv_b    rv_lvlup

* bias
xbias VDDA VSS en_hv IBIAS ib_int ib_vtoi ib_pre ib_cmp rv_bias

* excitation path
* The 10 mA of the V-to-I and the bridge runs on supply straps of its own.
xint    VDDA VSS en_hv ib_int VREFP VREFN refsel_hv clamp_hv vcm vint rv_integrator
xvtoi   VDDA vss_exc en_hv ib_vtoi vint vcm ipk5_hv ipk4_hv ipk3_hv ipk2_hv ipk1_hv ipk0_hv sink rv_vtoi
xbridge vdda_exc vss_exc en_hv dir_hv sink EXC_P EXC_N rv_hbridge

* readout chain
xread VDDA VDDD vss_read PICK_P PICK_N vcm ib_pre ib_cmp en_hv preset_hv
+ vos5_hv vos4_hv vos3_hv vos2_hv vos1_hv vos0_hv CMP rv_readout

.include rv_wires.spice
.ends rv_analog

.include rv_readout.spice
