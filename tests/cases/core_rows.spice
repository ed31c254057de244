.subckt lkm_core VDD VNW vg vcas d1 d2 dm
X15 VDD vg vd1 VNW sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X29 VDD vg vd1 VNW sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X0 vd2 VDD VDD VNW sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 VDD VDD vd2 VNW sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X6 vd2 VDD VDD VNW sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X2 VDD vg vdm VNW sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X19 VDD vg vdm VNW sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X4 VDD VDD VDD VNW sg13_lv_pmos ad=0.68p pd=4.68u as=0.22653n ps=1.96628m w=2u l=0.13u pre_layout=0
Cw0 VDD VNW 3.95682e-14
Cw1 VDD d1 5.337e-17
.ends
