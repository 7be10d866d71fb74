* ------------------------------------------------------------------
* fujclamp_lv.sp   1.2 V rail clamp top: diode, switch, trigger, buses
* ------------------------------------------------------------------
.include fujclamp_lv_detector.sp
.include fujclamp_lv_buffer.sp
.include fujclamp_lv_hold.sp
.include fujclamp_lv_diode_unit.sp
.include fujclamp_lv_switch_unit.sp
.include fujclamp_reverse_unit.sp
.include fujclamp_pnp_estimate.sp

* pnp = 1 keeps the vertical PNP estimates, pnp = 0 leaves them out.
.subckt fujclamp_lv VDD VSS VSSC pnp=1

* ------------------------------------------------------------------
* bus resistance estimates
* ------------------------------------------------------------------
xrail    VDD  rail  Rparasitic  R=0.3
xgnd     src  VSSC  Rparasitic  R=0.2
xvss     anode VSS  Rparasitic  R=0.2

* ------------------------------------------------------------------
* trigger
* ------------------------------------------------------------------
xdet     rail VSS hb bd x       fujclamp_lv_detector
xbuf     rail VSS x hl a b g    fujclamp_lv_buffer
xhold    rail VSS a b bd h hb hl fujclamp_lv_hold

* ------------------------------------------------------------------
* one diode of 4 units
* ------------------------------------------------------------------
* A second diode would add about 1 V at 1 A, which the 2.5 V window has
* no room for.
xd1a     rail n1 VSS            fujclamp_lv_diode_unit
xd1b     rail n1 VSS            fujclamp_lv_diode_unit
xd1c     rail n1 VSS            fujclamp_lv_diode_unit
xd1d     rail n1 VSS            fujclamp_lv_diode_unit

* ------------------------------------------------------------------
* switch array, 18 units of 100 um
* ------------------------------------------------------------------
* The switch's gate drive is the diode's drop plus its own drain voltage,
* about 1.5 V at 1 A, not the rail.
xs01     n1 g src VSS           fujclamp_lv_switch_unit
xs02     n1 g src VSS           fujclamp_lv_switch_unit
xs03     n1 g src VSS           fujclamp_lv_switch_unit
xs04     n1 g src VSS           fujclamp_lv_switch_unit
xs05     n1 g src VSS           fujclamp_lv_switch_unit
xs06     n1 g src VSS           fujclamp_lv_switch_unit
xs07     n1 g src VSS           fujclamp_lv_switch_unit
xs08     n1 g src VSS           fujclamp_lv_switch_unit
xs09     n1 g src VSS           fujclamp_lv_switch_unit
xs10     n1 g src VSS           fujclamp_lv_switch_unit
xs11     n1 g src VSS           fujclamp_lv_switch_unit
xs12     n1 g src VSS           fujclamp_lv_switch_unit
xs13     n1 g src VSS           fujclamp_lv_switch_unit
xs14     n1 g src VSS           fujclamp_lv_switch_unit
xs15     n1 g src VSS           fujclamp_lv_switch_unit
xs16     n1 g src VSS           fujclamp_lv_switch_unit
xs17     n1 g src VSS           fujclamp_lv_switch_unit
xs18     n1 g src VSS           fujclamp_lv_switch_unit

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
xcrail   rail VSS               cparasitic  c=0.5p
xcx      x    VSS               cparasitic  c=10f
xca      a    VSS               cparasitic  c=10f
xcb      b    VSS               cparasitic  c=10f
xcbd     bd   VSS               cparasitic  c=10f
xchb     hb   VSS               cparasitic  c=10f
xchl     hl   VSS               cparasitic  c=10f
* gate bus across the switch array
* Estimated at less than half the rail's 0.5 pF, since it spans the switch
* array alone and not the pads.
xcg      g    VSS               cparasitic  c=0.2p
xcn1     n1   VSS               cparasitic  c=0.3p

* ------------------------------------------------------------------
* vertical PNP estimates, one a diode unit
* ------------------------------------------------------------------
* The emitter is the 3.3 V unit's, 20 drains of 50 um x 0.34 um. The
* n-well is estimated at 24.6 um x 51.24 um, the 3.3 V unit's less the
* shorter gates.
.if (pnp > 0.5)
xq1a     rail n1 VSS            fujclamp_pnp_estimate emitter=340 well=1260
xq1b     rail n1 VSS            fujclamp_pnp_estimate emitter=340 well=1260
xq1c     rail n1 VSS            fujclamp_pnp_estimate emitter=340 well=1260
xq1d     rail n1 VSS            fujclamp_pnp_estimate emitter=340 well=1260
.endif

.ends fujclamp_lv
