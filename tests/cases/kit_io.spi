* kit_io.spi   a small IO netlist in the kit's form, for the kit clamp tests

.subckt sg13g2_GuardRing_Ring conn

.ends sg13g2_GuardRing_Ring

.subckt sg13g2_Clamp_Pair iovss iovdd pad gate
Xclamp_g0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
Xclamp_g1 pad gate iovss iovss sg13_hv_nmos l=0.6um w=2.2um
XOuterRing iovdd sg13g2_GuardRing_Ring
XDGATE iovss gate dantenna l=0.64um w=0.48um
.ends sg13g2_Clamp_Pair

.subckt sg13g2_RCClampResistor pin1 pin2
Xres_fing[0] pin1 conn_0_1 sub! rppd l=20.0um w=1.0um
Xres_fing[1] conn_0_1 pin2 sub! rppd l=20.0um w=1.0um
.ends sg13g2_RCClampResistor

.subckt sg13g2_RCClampInverter supply ground in out
Xnmos0 out in ground ground sg13_hv_nmos l=0.5um w=9.0um
Xpmos0 out in supply supply sg13_hv_pmos l=0.5um w=7.0um
Xpmosguardring supply sg13g2_GuardRing_Ring
.ends sg13g2_RCClampInverter

.subckt sg13g2_IOPadIOVdd vss vdd iovss iovdd
Xnclamp iovss iovdd iovdd ngate sg13g2_Clamp_Pair
Xrcres iovdd res_cap sg13g2_RCClampResistor
Xrcinv iovdd iovss res_cap ngate sg13g2_RCClampInverter
Xpad_guard iovss sg13g2_GuardRing_Ring
.ends sg13g2_IOPadIOVdd

.subckt sg13g2_IOPadVdd vss vdd iovss iovdd
Xnclamp iovss iovdd vdd ngate sg13g2_Clamp_Pair
Xrcres vdd res_cap sg13g2_RCClampResistor
Xrcinv vdd iovss res_cap ngate sg13g2_RCClampInverter
Xpad_guard iovss sg13g2_GuardRing_Ring
.ends sg13g2_IOPadVdd
