* ------------------------------------------------------------------
* fujclamp_reverse_unit.sp   ESD diodes from VSS up to a negative rail
* ------------------------------------------------------------------
.subckt fujclamp_reverse_unit K SUB

* kit ESD diodes, n+ and guard n-well on K
* The kit's diodevss_2kv has no transit time and a series resistance
* fitted for amperes. A plain n+ region would extract as the kit's
* reverse-bias diode card (0.7 us transit time), which cannot carry the
* current and makes discharge runs crawl. Three devices a unit put
* 83 mA on each n+ junction at 1/4 A, about 1.5 V on the junction alone.
* The guard n-well, which the kit ties to VDD, is the rail here, so it
* conducts beside the junction.
xd1      K K SUB                diodevss_2kv
xd2      K K SUB                diodevss_2kv
xd3      K K SUB                diodevss_2kv

.ends fujclamp_reverse_unit
