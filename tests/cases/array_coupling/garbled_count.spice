* an M that is not a device count
.subckt array AA_TOP AA_BOT BB_TOP BB_BOT BB_B0 DUMMY
C0 AA_TOP BB_B0 0.3f
C1 BB_TOP AA_BOT 0.2f M=two
.ends
