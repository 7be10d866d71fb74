* fold_esd, devices as the kit's KLayout deck writes them (C B E)

.SUBCKT fold_esd VSS VDD PAD
D$1 VDD VSS PAD diodevss_2kv m=1
D$2 VDD VSS PAD diodevss_2kv m=1
.ENDS fold_esd
