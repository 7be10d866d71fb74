* switch unit bench: drain voltage at 1/20 A with a 5 V gate
* ------------------------------------------------------------------
* unit_switch.sp   one switch unit's share of the 1 A discharge
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* unit
* ------------------------------------------------------------------
* The gate sits near 5 V during the discharge, above any corner supply,
* so the bench sets it apart from {vdd}.
xdut     d    g    0    0    fujclamp_switch_unit
vg       g    0    5
idrain   0    d    50m
vsupply  vdd  0    {vdd}

.control
op
let vds = v(d)
echo "vds_v = $&vds"
.endc
.end
