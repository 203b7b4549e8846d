* trim_bank.spice - small banks for the trim bank reading, 10 fF a unit
*******************************************************************************

* ------------------------------------------------------------------------------
* Binary bank, nothing between its bits
* ------------------------------------------------------------------------------
.subckt bank_ideal c21tp c21bp c21tn c21bn g0 g1 g2 g3 vss
Cp0  c21tp  xtp_n0  10f
Cp1  c21tp  xtp_n1  20f
Cp2  c21tp  xtp_n2  40f
Cp3  c21tp  xtp_n3  80f
Mp0  xtp_n0 g0 c21bp vss nsw w=10u l=1u
Mp1  xtp_n1 g1 c21bp vss nsw w=10u l=1u
Mp2  xtp_n2 g2 c21bp vss nsw w=10u l=1u
Mp3  xtp_n3 g3 c21bp vss nsw w=10u l=1u
Cn0  c21tn  xtn_n0  10f
Cn1  c21tn  xtn_n1  20f
Cn2  c21tn  xtn_n2  40f
Cn3  c21tn  xtn_n3  80f
Mn0  xtn_n0 g0 c21bn vss nsw w=10u l=1u
Mn1  xtn_n1 g1 c21bn vss nsw w=10u l=1u
Mn2  xtn_n2 g2 c21bn vss nsw
+ w=10u l=1u
Mn3  xtn_n3 g3 c21bn vss nsw w=10u l=1u
Cw0  c21bp  vss     5f
.ends

* ------------------------------------------------------------------------------
* The same bank with 5 fF between the bottom plates of bits 0 and 1
* ------------------------------------------------------------------------------
.subckt bank_coupled c21tp c21bp c21tn c21bn g0 g1 g2 g3 vss
Cp0  c21tp  xtp_n0  10f
Cp1  c21tp  xtp_n1  20f
Cp2  c21tp  xtp_n2  40f
Cp3  c21tp  xtp_n3  80f
Mp0  xtp_n0 g0 c21bp vss nsw w=10u l=1u
Mp1  xtp_n1 g1 c21bp vss nsw w=10u l=1u
Mp2  xtp_n2 g2 c21bp vss nsw w=10u l=1u
Mp3  xtp_n3 g3 c21bp vss nsw w=10u l=1u
Cn0  c21tn  xtn_n0  10f
Cn1  c21tn  xtn_n1  20f
Cn2  c21tn  xtn_n2  40f
Cn3  c21tn  xtn_n3  80f
Mn0  xtn_n0 g0 c21bn vss nsw w=10u l=1u
Mn1  xtn_n1 g1 c21bn vss nsw w=10u l=1u
Mn2  xtn_n2 g2 c21bn vss nsw w=10u l=1u
Mn3  xtn_n3 g3 c21bn vss nsw w=10u l=1u
Cxp  xtp_n0 xtp_n1  5f
Cxn  xtn_n0 xtn_n1  5f
.ends

* ------------------------------------------------------------------------------
* Bit 2 of the n side has lost its switch
* ------------------------------------------------------------------------------
.subckt bank_open c21tp c21bp c21tn c21bn g0 g1 g2 g3 vss
Cp0  c21tp  xtp_n0  10f
Cp1  c21tp  xtp_n1  20f
Cp2  c21tp  xtp_n2  40f
Cp3  c21tp  xtp_n3  80f
Mp0  xtp_n0 g0 c21bp vss nsw w=10u l=1u
Mp1  xtp_n1 g1 c21bp vss nsw w=10u l=1u
Mp2  xtp_n2 g2 c21bp vss nsw w=10u l=1u
Mp3  xtp_n3 g3 c21bp vss nsw w=10u l=1u
Cn0  c21tn  xtn_n0  10f
Cn1  c21tn  xtn_n1  20f
Cn2  c21tn  xtn_n2  40f
Cn3  c21tn  xtn_n3  80f
Mn0  xtn_n0 g0 c21bn vss nsw w=10u l=1u
Mn1  xtn_n1 g1 c21bn vss nsw w=10u l=1u
Mn3  xtn_n3 g3 c21bn vss nsw w=10u l=1u
.ends
