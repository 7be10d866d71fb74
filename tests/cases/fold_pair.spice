* fold_pair, a Magic-style extraction with one device a finger
.subckt fold_pair D G S SUB A K
X0 D G S SUB sg13_hv_nmos ad=1p pd=2u as=3p ps=4u w=5u l=0.6u pre_layout=0
X1 S G D SUB sg13_hv_nmos ad=5p pd=6u as=7p ps=8u w=5u l=0.6u pre_layout=0
X2 D G S SUB sg13_hv_nmos ad=0.5p pd=1u as=0.25p ps=0.5u w=5u l=0.6u pre_layout=0
X3 S G D SUB sg13_hv_nmos ad=2p pd=2u as=4p ps=4u w=5u l=0.6u pre_layout=0
X4 A K K K sg13_hv_pmos ad=6p pd=30u as=3p ps=12u w=50u l=0.4u pre_layout=0
X5 A K K K sg13_hv_pmos ad=9p pd=60u as=6p ps=24u w=50u l=0.4u pre_layout=0
X6 A K K K sg13_hv_pmos ad=3p pd=30u as=3p ps=24u w=50u l=0.4u pre_layout=0
Cw0 D G 3.5e-15
Cw1 A SUB 1e-15
.ends fold_pair
