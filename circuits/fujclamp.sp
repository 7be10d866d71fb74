* ------------------------------------------------------------------
* fujclamp.sp   rail clamp top: string, switch, trigger, buses
* ------------------------------------------------------------------
.include fujclamp_detector.sp
.include fujclamp_buffer.sp
.include fujclamp_hold.sp
.include fujclamp_diode_unit.sp
.include fujclamp_switch_unit.sp
.include fujclamp_reverse_unit.sp
.include fujclamp_pnp_estimate.sp

* pnp = 1 keeps the vertical PNP estimates, pnp = 0 leaves them out. The
* discharge bench runs both, because the estimate's gain is not known.
.subckt fujclamp VDD VSS VSSC pnp=1

* ------------------------------------------------------------------
* bus resistance estimates
* ------------------------------------------------------------------
* Wide Metal2 to Metal5 buses from the pads, 0.3 V and 0.2 V at 1 A. The
* reverse units' anodes reach the VSS pad over a bus of the same kind.
xrail    VDD  rail  Rparasitic  R=0.3
xgnd     src  VSSC  Rparasitic  R=0.2
xvss     anode VSS  Rparasitic  R=0.2

* ------------------------------------------------------------------
* trigger
* ------------------------------------------------------------------
xdet     rail VSS hb bd x       fujclamp_detector
xbuf     rail VSS x hl a b g    fujclamp_buffer
xhold    rail VSS a b bd h hb hl fujclamp_hold

* ------------------------------------------------------------------
* diode string, 4 units a diode
* ------------------------------------------------------------------
xd1a     rail n1 VSS            fujclamp_diode_unit
xd1b     rail n1 VSS            fujclamp_diode_unit
xd1c     rail n1 VSS            fujclamp_diode_unit
xd1d     rail n1 VSS            fujclamp_diode_unit
xd2a     n1   n2 VSS            fujclamp_diode_unit
xd2b     n1   n2 VSS            fujclamp_diode_unit
xd2c     n1   n2 VSS            fujclamp_diode_unit
xd2d     n1   n2 VSS            fujclamp_diode_unit

* ------------------------------------------------------------------
* switch array, 20 units of 100 um
* ------------------------------------------------------------------
xs01     n2 g src VSS           fujclamp_switch_unit
xs02     n2 g src VSS           fujclamp_switch_unit
xs03     n2 g src VSS           fujclamp_switch_unit
xs04     n2 g src VSS           fujclamp_switch_unit
xs05     n2 g src VSS           fujclamp_switch_unit
xs06     n2 g src VSS           fujclamp_switch_unit
xs07     n2 g src VSS           fujclamp_switch_unit
xs08     n2 g src VSS           fujclamp_switch_unit
xs09     n2 g src VSS           fujclamp_switch_unit
xs10     n2 g src VSS           fujclamp_switch_unit
xs11     n2 g src VSS           fujclamp_switch_unit
xs12     n2 g src VSS           fujclamp_switch_unit
xs13     n2 g src VSS           fujclamp_switch_unit
xs14     n2 g src VSS           fujclamp_switch_unit
xs15     n2 g src VSS           fujclamp_switch_unit
xs16     n2 g src VSS           fujclamp_switch_unit
xs17     n2 g src VSS           fujclamp_switch_unit
xs18     n2 g src VSS           fujclamp_switch_unit
xs19     n2 g src VSS           fujclamp_switch_unit
xs20     n2 g src VSS           fujclamp_switch_unit

* ------------------------------------------------------------------
* reverse units, 4 units of 1/4 A
* ------------------------------------------------------------------
xr1      rail anode             fujclamp_reverse_unit
xr2      rail anode             fujclamp_reverse_unit
xr3      rail anode             fujclamp_reverse_unit
xr4      rail anode             fujclamp_reverse_unit

* ------------------------------------------------------------------
* wire load estimates
* ------------------------------------------------------------------
* The rail and string buses join the pads, the diode units and the switch
* array, a few um wide over about 500 um. The gate and source buses run
* inside the abutted switch units, whose extraction carries them.
xcrail   rail VSS               cparasitic  c=0.5p
* trigger nets between cells, whose wiring inside each cell is extracted
xcx      x    VSS               cparasitic  c=10f
xca      a    VSS               cparasitic  c=10f
xcb      b    VSS               cparasitic  c=10f
xcbd     bd   VSS               cparasitic  c=10f
xchb     hb   VSS               cparasitic  c=10f
xchl     hl   VSS               cparasitic  c=10f
xcn1     n1   VSS               cparasitic  c=0.3p
xcn2     n2   VSS               cparasitic  c=0.3p

* ------------------------------------------------------------------
* vertical PNP estimates, one a diode unit
* ------------------------------------------------------------------
.if (pnp > 0.5)
xq1a     rail n1 VSS            fujclamp_pnp_estimate
xq1b     rail n1 VSS            fujclamp_pnp_estimate
xq1c     rail n1 VSS            fujclamp_pnp_estimate
xq1d     rail n1 VSS            fujclamp_pnp_estimate
xq2a     n1   n2 VSS            fujclamp_pnp_estimate
xq2b     n1   n2 VSS            fujclamp_pnp_estimate
xq2c     n1   n2 VSS            fujclamp_pnp_estimate
xq2d     n1   n2 VSS            fujclamp_pnp_estimate
.endif

.ends fujclamp
