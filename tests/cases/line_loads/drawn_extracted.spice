* drawn, extracted
.subckt drawn ph en vdd vss
X0 h ph vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u
C0 ph vss 6f
C1 ph en 2f
C2 en vdd 5e-15
C3 ph h 4f
C4 en vss 2f
.ends
