* fold_esd, a Magic-style extraction that holds wiring alone
.subckt fold_esd PAD VDD VSS
C0 PAD VSS 0.1p
C1 VDD VSS 2e-14
.ends
