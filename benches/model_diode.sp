* model_diode: diode unit current from nanoamps to a quarter amp
* ------------------------------------------------------------------
* model_diode.sp   diode unit I-V and capacitances for the model
* ------------------------------------------------------------------
.include header.spice
.include cells.spice

* ------------------------------------------------------------------
* units
* ------------------------------------------------------------------
* One unit is swept forward. Two more, at zero bias, give the anode's
* capacitance to the cathode and the cathode's to anode and substrate.
xdut     a    0    0    fujclamp_diode_unit
va       a    0    0
xanode   ca   0    0    fujclamp_diode_unit
vanode   ca   0    dc 0 ac 1
xwell    0    ck   0    fujclamp_diode_unit
vwell    ck   0    dc 0 ac 1

.control
dc va 0 2.2 5m
let current = -i(va)
set wr_singlescale
set wr_vecnames
wrdata diode_iv.dat current

ac lin 1 1meg 1meg
let c_anode = imag(-i(vanode)) / (2 * pi * 1meg)
let c_cathode = imag(-i(vwell)) / (2 * pi * 1meg)
echo "c_anode_f = $&c_anode"
echo "c_cathode_f = $&c_cathode"
.endc

.end
