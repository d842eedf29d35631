* Level with a Q capacitor

.subckt level a b vss
xcq1p a vss cap_cmim w=12.5u
+ l=12.5u   ; 420 fF
xcq1n b vss cap_cmim w=12.5u l=12.5u
.ends
