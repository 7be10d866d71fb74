* ------------------------------------------------------------------
* fujclamp_pnp_estimate.sp   vertical PNP of one diode unit, estimated
* ------------------------------------------------------------------
* Magic does not extract this device, so the top places it beside each unit.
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
