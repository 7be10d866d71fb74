* model_buffer: buffer trip, and its lag into the switch gates on a rail step
* ------------------------------------------------------------------
* model_buffer.sp   buffer trip and lag for the model
* ------------------------------------------------------------------
.include header.spice
.include cells.spice

* ------------------------------------------------------------------
* lag: unpowered buffer, rail step, detector node low
* ------------------------------------------------------------------
* In a discharge the rail jumps while the detector node stays near 0, so
* the last stage drives the switch gates as soon as the rail rises. The
* load is the gates of the 20 switch units, drain and source at ground.
vstep    step   0    pwl(0 0 1n 0 1.1n {vdd})
xlag     step   0    0    0      la  lb  out   fujclamp_buffer
xload01  0      out  0    0    fujclamp_switch_unit
xload02  0      out  0    0    fujclamp_switch_unit
xload03  0      out  0    0    fujclamp_switch_unit
xload04  0      out  0    0    fujclamp_switch_unit
xload05  0      out  0    0    fujclamp_switch_unit
xload06  0      out  0    0    fujclamp_switch_unit
xload07  0      out  0    0    fujclamp_switch_unit
xload08  0      out  0    0    fujclamp_switch_unit
xload09  0      out  0    0    fujclamp_switch_unit
xload10  0      out  0    0    fujclamp_switch_unit
xload11  0      out  0    0    fujclamp_switch_unit
xload12  0      out  0    0    fujclamp_switch_unit
xload13  0      out  0    0    fujclamp_switch_unit
xload14  0      out  0    0    fujclamp_switch_unit
xload15  0      out  0    0    fujclamp_switch_unit
xload16  0      out  0    0    fujclamp_switch_unit
xload17  0      out  0    0    fujclamp_switch_unit
xload18  0      out  0    0    fujclamp_switch_unit
xload19  0      out  0    0    fujclamp_switch_unit
xload20  0      out  0    0    fujclamp_switch_unit

* ------------------------------------------------------------------
* trip: powered buffer, input swept
* ------------------------------------------------------------------
vdd      vdd    0    {vdd}
vin      in     0    0
xtrip    vdd    0    in   0      ta  tb  tout  fujclamp_buffer

* ------------------------------------------------------------------
* rail capacitance at zero bias, unloaded
* ------------------------------------------------------------------
vrail    cr     0    dc 0 ac 1
xrail    cr     0    0    0      ca  cb  cout  fujclamp_buffer

.control
tran 5p 10n
let rail = v(step)
let gate = v(out)
set wr_singlescale
set wr_vecnames
wrdata buffer_lag.dat rail gate

dc vin 0 4 5m
let output = v(tout)
wrdata buffer_trip.dat output

ac lin 1 1meg 1meg
let c_rail = imag(-i(vrail)) / (2 * pi * 1meg)
echo "c_rail_f = $&c_rail"
.endc

.end
