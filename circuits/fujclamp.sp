* ------------------------------------------------------------------
* fujclamp.sp   rail clamp top: string, switch, trigger, buses
* ------------------------------------------------------------------
.include fujclamp_detector.sp
.include fujclamp_buffer.sp
.include fujclamp_diode_unit.sp
.include fujclamp_switch_unit.sp

* ------------------------------------------------------------------
* vertical PNP of one diode unit, which Magic does not extract
* ------------------------------------------------------------------
* One kit pnpMPA a drawn drain (50 um x 0.34 um emitter, its share of the
* n-well as collector). The model's reverse base current grows with the
* square of the emitter area, so one device of the whole unit's area would
* overstate the n-well leakage 20 times; forward, the two forms agree.
.subckt fujclamp_pnp_estimate E B C
xq01     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq02     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq03     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq04     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq05     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq06     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq07     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq08     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq09     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq10     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq11     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq12     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq13     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq14     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq15     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq16     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq17     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq18     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq19     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
xq20     C B E  pnpMPA  a=17p p=100.7u ac=75p pc=35u
.ends fujclamp_pnp_estimate

* pnp = 1 keeps the vertical PNP estimates, pnp = 0 leaves them out. The
* discharge bench runs both, because the estimate's gain is not known.
.subckt fujclamp VDD VSS VSSC pnp=1

* ------------------------------------------------------------------
* bus resistance estimates
* ------------------------------------------------------------------
xrail    VDD  rail  Rparasitic  R=0.3
xgnd     src  VSSC  Rparasitic  R=0.2

* ------------------------------------------------------------------
* trigger
* ------------------------------------------------------------------
xdet     rail VSS x             fujclamp_detector
xbuf     rail VSS x g           fujclamp_buffer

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
* wire load estimates
* ------------------------------------------------------------------
xcrail   rail VSS               cparasitic  c=0.5p
xcx      x    VSS               cparasitic  c=10f
xcg      g    VSS               cparasitic  c=0.2p
xcn1     n1   VSS               cparasitic  c=0.3p
xcn2     n2   VSS               cparasitic  c=0.3p
xcsrc    src  VSS               cparasitic  c=0.5p

* ------------------------------------------------------------------
* vertical PNP estimates, one set a diode unit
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
