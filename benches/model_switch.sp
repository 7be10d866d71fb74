* model_switch: switch unit current against drain and gate voltage
* ------------------------------------------------------------------
* model_switch.sp   switch unit output curves and drain capacitance
* ------------------------------------------------------------------
.include header.spice
.include cells.spice

* ------------------------------------------------------------------
* units
* ------------------------------------------------------------------
* The gate spans 1 to 6 V, the rail's range in a discharge. Two more
* units give the drain's capacitance at zero bias and the gate's, on.
xdut     d    g    0    0    fujclamp_switch_unit
vd       d    0    0
vg       g    0    0
xdrain   cd   0    0    0    fujclamp_switch_unit
vdrain   cd   0    dc 0 ac 1
xgate    0    cg   0    0    fujclamp_switch_unit
vgate    cg   0    dc {vdd} ac 1

.control
dc vd 0 4 0.05 vg 1 6 0.5
let current = -i(vd)
let gate = v(g)
set wr_singlescale
set wr_vecnames
wrdata switch_iv.dat current gate

ac lin 1 1meg 1meg
let c_drain = imag(-i(vdrain)) / (2 * pi * 1meg)
let c_gate = imag(-i(vgate)) / (2 * pi * 1meg)
echo "c_drain_f = $&c_drain"
echo "c_gate_f = $&c_gate"
.endc

.end
