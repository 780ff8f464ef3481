* one device per subcircuit, each just past or just inside one kit bound
.subckt hv_nmos_min_w_past D G S B
XM1 D G S B sg13_hv_nmos w=0.598u l=1u ng=2 m=1
.ends
.subckt hv_nmos_min_w_inside D G S B
XM1 D G S B sg13_hv_nmos w=0.6u l=1u ng=2 m=1
.ends
.subckt hv_nmos_max_w_past D G S B
XM1 D G S B sg13_hv_nmos w=20.002u l=1u ng=2 m=1
.ends
.subckt hv_nmos_max_w_inside D G S B
XM1 D G S B sg13_hv_nmos w=20u l=1u ng=2 m=1
.ends
.subckt hv_nmos_min_l_past D G S B
XM1 D G S B sg13_hv_nmos w=1u l=0.449u ng=1 m=1
.ends
.subckt hv_nmos_min_l_inside D G S B
XM1 D G S B sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.ends
.subckt hv_nmos_max_l_past D G S B
XM1 D G S B sg13_hv_nmos w=1u l=10.001u ng=1 m=1
.ends
.subckt hv_nmos_max_l_inside D G S B
XM1 D G S B sg13_hv_nmos w=1u l=10u ng=1 m=1
.ends
.subckt hv_nmos_max_ng_past D G S B
XM1 D G S B sg13_hv_nmos w=101u l=1u ng=101 m=1
.ends
.subckt hv_nmos_max_ng_inside D G S B
XM1 D G S B sg13_hv_nmos w=100u l=1u ng=100 m=1
.ends
.subckt hv_pmos_min_w_past D G S B
XM1 D G S B sg13_hv_pmos w=0.598u l=1u ng=2 m=1
.ends
.subckt hv_pmos_min_w_inside D G S B
XM1 D G S B sg13_hv_pmos w=0.6u l=1u ng=2 m=1
.ends
.subckt hv_pmos_max_w_past D G S B
XM1 D G S B sg13_hv_pmos w=20.002u l=1u ng=2 m=1
.ends
.subckt hv_pmos_max_w_inside D G S B
XM1 D G S B sg13_hv_pmos w=20u l=1u ng=2 m=1
.ends
.subckt hv_pmos_min_l_past D G S B
XM1 D G S B sg13_hv_pmos w=1u l=0.399u ng=1 m=1
.ends
.subckt hv_pmos_min_l_inside D G S B
XM1 D G S B sg13_hv_pmos w=1u l=0.4u ng=1 m=1
.ends
.subckt hv_pmos_max_l_past D G S B
XM1 D G S B sg13_hv_pmos w=1u l=10.001u ng=1 m=1
.ends
.subckt hv_pmos_max_l_inside D G S B
XM1 D G S B sg13_hv_pmos w=1u l=10u ng=1 m=1
.ends
.subckt hv_pmos_max_ng_past D G S B
XM1 D G S B sg13_hv_pmos w=101u l=1u ng=101 m=1
.ends
.subckt hv_pmos_max_ng_inside D G S B
XM1 D G S B sg13_hv_pmos w=100u l=1u ng=100 m=1
.ends
.subckt lv_nmos_min_w_past D G S B
XM1 D G S B sg13_lv_nmos w=0.298u l=1u ng=2 m=1
.ends
.subckt lv_nmos_min_w_inside D G S B
XM1 D G S B sg13_lv_nmos w=0.30u l=1u ng=2 m=1
.ends
.subckt lv_nmos_max_w_past D G S B
XM1 D G S B sg13_lv_nmos w=20.002u l=1u ng=2 m=1
.ends
.subckt lv_nmos_max_w_inside D G S B
XM1 D G S B sg13_lv_nmos w=20u l=1u ng=2 m=1
.ends
.subckt lv_nmos_min_l_past D G S B
XM1 D G S B sg13_lv_nmos w=1u l=0.129u ng=1 m=1
.ends
.subckt lv_nmos_min_l_inside D G S B
XM1 D G S B sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends
.subckt lv_nmos_max_l_past D G S B
XM1 D G S B sg13_lv_nmos w=1u l=10.001u ng=1 m=1
.ends
.subckt lv_nmos_max_l_inside D G S B
XM1 D G S B sg13_lv_nmos w=1u l=10u ng=1 m=1
.ends
.subckt lv_nmos_max_ng_past D G S B
XM1 D G S B sg13_lv_nmos w=101u l=1u ng=101 m=1
.ends
.subckt lv_nmos_max_ng_inside D G S B
XM1 D G S B sg13_lv_nmos w=100u l=1u ng=100 m=1
.ends
.subckt lv_pmos_min_w_past D G S B
XM1 D G S B sg13_lv_pmos w=0.298u l=1u ng=2 m=1
.ends
.subckt lv_pmos_min_w_inside D G S B
XM1 D G S B sg13_lv_pmos w=0.30u l=1u ng=2 m=1
.ends
.subckt lv_pmos_max_w_past D G S B
XM1 D G S B sg13_lv_pmos w=20.002u l=1u ng=2 m=1
.ends
.subckt lv_pmos_max_w_inside D G S B
XM1 D G S B sg13_lv_pmos w=20u l=1u ng=2 m=1
.ends
.subckt lv_pmos_min_l_past D G S B
XM1 D G S B sg13_lv_pmos w=1u l=0.129u ng=1 m=1
.ends
.subckt lv_pmos_min_l_inside D G S B
XM1 D G S B sg13_lv_pmos w=1u l=0.13u ng=1 m=1
.ends
.subckt lv_pmos_max_l_past D G S B
XM1 D G S B sg13_lv_pmos w=1u l=10.001u ng=1 m=1
.ends
.subckt lv_pmos_max_l_inside D G S B
XM1 D G S B sg13_lv_pmos w=1u l=10u ng=1 m=1
.ends
.subckt lv_pmos_max_ng_past D G S B
XM1 D G S B sg13_lv_pmos w=101u l=1u ng=101 m=1
.ends
.subckt lv_pmos_max_ng_inside D G S B
XM1 D G S B sg13_lv_pmos w=100u l=1u ng=100 m=1
.ends
* widths that only pass or fail when read as the width of one finger
.subckt hv_nmos_total_w_past D G S B
XM1 D G S B sg13_hv_nmos w=0.5u l=0.45u ng=2 m=1
.ends
.subckt hv_nmos_total_w_inside D G S B
XM1 D G S B sg13_hv_nmos w=1000u l=10u ng=100 m=1
.ends
