* ------------------------------------------------------------------
* fujclamp_pnp_estimate.sp   vertical PNP of one diode unit, estimated
* ------------------------------------------------------------------
* Magic does not extract this device, so the top places one beside each unit.
.subckt fujclamp_pnp_estimate E B C emitter=340 well=1536

* areas of one unit (um2)
* The defaults are the drawn 3.3 V unit: the emitter is the 20 drains of
* 50 um x 0.34 um, the collector the unit's n-well of 29.98 um x 51.24 um.

* one device of the unit's area
* ngspice applies a bipolar's area twice to its reverse base-collector
* current, so the kit's pnpMPA leaks with the square of its area while its
* forward currents grow with it. The card below is the kit's pnpMPA card
* with every area term folded in, placed at area 1, so that both grow with
* the drawn area. It is one device and not many copies or m, because ngspice
* puts its gmin across each copy's base-collector junction and implicit
* substrate node.
q1  C B E  fujclamp_pnp  area=1

.model fujclamp_pnp pnp
+ level = 1                           tnom = 27
+ is    = '1.660e-19*sgp_mpa_is*emitter'
+ nf    = 1.015                       ise  = '1e-22*emitter'
+ ne    = 1                           bf   = '1.10*sgp_mpa_bf'
+ ikf   = '3e-4*emitter'              vaf  = 100
+ nr    = 1                           isc  = '2e-23*well'
+ nc    = 1                           br   = 1.5e-4
+ ikr   = '4e-7*well'                 var  = 150
+ rb    = '700*sgp_mpa_rb/emitter'    irb  = '1e-15*emitter'
+ rbm   = '0.9*700*sgp_mpa_rb/emitter'
+ re    = '20*sgp_mpa_re/emitter'     rc   = '1e3*sgp_mpa_rc/well'
+ cje   = '1.72e-15*sgp_mpa_cje*emitter'
+ vje   = 0.46                        mje  = 0.126
+ cjc   = '970e-18*sgp_mpa_cjc*well'
+ vjc   = 0.58                        mjc  = 0.3
+ cjs   = 0                           vjs  = 0.95
+ mjs   = 0.5                         xtb  = 2.44
+ xti   = 2.54                        eg   = 1.17
+ trm1  = 0.001                       trm2 = 0
+ trc1  = -0.01121                    trc2 = 3.02e-5
+ tre1  = 0                           tre2 = 0

.ends fujclamp_pnp_estimate
