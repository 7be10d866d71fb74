* model_detector: detector node after a rail step
* ------------------------------------------------------------------
* model_detector.sp   detector time constant for the model
* ------------------------------------------------------------------
.include header.spice
.include cells.spice

* ------------------------------------------------------------------
* rail step of 1 ns
* ------------------------------------------------------------------
* HB on the rail keeps the reset off, as in the detector's unit bench.
* A second detector gives the rail's capacitance at zero bias.
vsup     vdd    0    pwl(0 0 1n {vdd})
xdut     vdd    0    vdd  bd  x  fujclamp_detector
vrail    cr     0    dc 0 ac 1
xrail    cr     0    cr   cbd cx fujclamp_detector

.control
tran 2n 8u 0 5n
let rail = v(vdd)
let node = v(x)
set wr_singlescale
set wr_vecnames
wrdata detector.dat rail node

ac lin 1 1meg 1meg
let c_rail = imag(-i(vrail)) / (2 * pi * 1meg)
echo "c_rail_f = $&c_rail"
.endc

.end
