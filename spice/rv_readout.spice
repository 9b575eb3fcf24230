* Redvane readout chain: preamp, comparator and down level shifter
.subckt rv_readout VDDA VDDD VSS PICK_P PICK_N VCM IB_PRE IB_CMP EN_HV PRESET_HV
+ VOS5 VOS4 VOS3 VOS2 VOS1 VOS0 CMP
xpre  VDDA VSS EN_HV IB_PRE PICK_P PICK_N VCM VOS5 VOS4 VOS3 VOS2 VOS1 VOS0 pre_p pre_n rv_preamp
xcmp  VDDA VSS EN_HV IB_CMP pre_p pre_n PRESET_HV cmp_hv rv_comparator
xdown VDDA VDDD VSS cmp_hv CMP rv_lvldown

* estimated wire loads inside the chain
xw_pre_p    pre_p      VSS cparasitic c=6f $ 60 um
xw_pre_n    pre_n      VSS cparasitic c=6f $ 60 um
xw_cmp_hv   cmp_hv     VSS cparasitic c=4f $ 40 um
.ends rv_readout
