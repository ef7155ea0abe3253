* a small sense core and cell for the model's device search: latch, transfer pair, replica, Cs; the
* core as extraction gives it, one flat cell whose latch nets are named xlat_ln and xlat_lnb
.subckt core BL BLB VB SAE VDD VSS
xpre RDL RDLB VB SN SNB VDD VSS preamp
xlat SN SNB SAE VDD VSS latch
XMR VB VB VTAP VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMM1 BL VSS RDL VDD sg13_lv_pmos w=1u l=0.13u ng=2 m=1
XMM2 BLB VSS RDLB VDD sg13_lv_pmos w=1u l=0.13u ng=2 m=1
.ends
.subckt preamp RDL RDLB VB SN SNB VDD VSS
XM1 DL VB RDL VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XM2 DR VB RDLB VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XM3 DL VDD SN VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XM4 DR VDD SNB VSS sg13_lv_nmos w=2u l=0.13u ng=2 m=1
XC1 SN VSS cap_cmim w=4.4u l=4.4u m=1
XC2 SNB VSS cap_cmim w=4.4u l=4.4u m=1
.ends
.subckt latch SN SNB SAE VDD VSS
XM1 SAEB SAE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XM3 TOP SAEB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XM4 LN LNB TOP VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XM5 LNB LN TOP VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XM6 LN LNB TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM7 LNB LN TAIL VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM8 TAIL SAE VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM11 NQ LN XQ VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
XM21 SN SAEB LN VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM22 SNB SAEB LNB VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt bitcell BL BLB WL VDD VSS
XM1 BL WL Q VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XM3 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM5 Q QB VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XM4 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
XM6 QB Q VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1 m=1
XM2 BLB WL QB VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
.ends
.subckt core_extracted BL BLB VB SAE VDD VSS
XM1 xpre_dl VB RDL VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XM2 xpre_dr VB RDLB VDD sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XC1 SN VSS cap_cmim w=4.4u l=4.4u m=1
XC2 SNB VSS cap_cmim w=4.4u l=4.4u m=1
XM3 xlat_ln xlat_lnb xlat_top VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XM4 xlat_lnb xlat_ln xlat_top VDD sg13_lv_pmos w=4u l=0.13u ng=2 m=1
XM5 xlat_ln xlat_lnb xlat_tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM6 xlat_lnb xlat_ln xlat_tail VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XM7 SN xlat_saeb xlat_ln VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM8 SNB xlat_saeb xlat_lnb VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XM9 RDL VSS BL VDD sg13_lv_pmos w=1u l=0.13u ng=2 m=1
XM10 RDLB VSS BLB VDD sg13_lv_pmos w=1u l=0.13u ng=2 m=1
.ends
