* fold_esd.sp   schematic of a test cell with kit ESD diodes
.subckt fold_esd PAD VDD VSS
xd1 VDD PAD VSS diodevss_2kv
xd2 VDD PAD VSS diodevss_2kv
.ends fold_esd
