* fold_pair.sp   schematic of a test cell with ng and m devices
.subckt fold_pair D G S SUB A K
xn  D G S SUB  sg13_hv_nmos  w=20u l=0.6u ng=4
xp  A K K K    sg13_hv_pmos  w=50u l=0.4u ng=1 m=3
.ends fold_pair
