* ==============================================================================
* bias_gen.spice : OTA bias currents and buffered common-mode references
* ==============================================================================
* Junction areas are written as W*0.3u (as, ad) and W+2u (ps, pd).

.subckt bias_gen iref en ib1 ib2 ib3 ib4 ib5 ib6 vcmi vcmo vdd vss

* ------------------------------------------------------------------------------
* Enable logic
* ------------------------------------------------------------------------------
xenp  enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xenn  enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=2.5u pd=2.5u

* start-up window, about 150 ns after en rises
xrdl  en   ndl  vss rhigh w=0.5u l=160u
xcdl  ndl  vss  cap_cmim w=18u l=18u
xi1p  edb  ndl  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xi1n  edb  ndl  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=2.5u pd=2.5u
xi2p  ed   edb  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xi2n  ed   edb  vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.15p ad=0.15p ps=2.5u pd=2.5u

* ------------------------------------------------------------------------------
* Reference input
* ------------------------------------------------------------------------------
* The series switch opens the iref path in power-down, so the bench mirror
* pulls the pin no higher than vdd.
xsw0  iref en ndio vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=6u pd=6u
xdio  ndio ndio vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4u pd=4u
xoff1 ndio enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u

* ------------------------------------------------------------------------------
* PMOS mirror, 10 uA per output
* ------------------------------------------------------------------------------
xsnk  vbp ndio vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4u pd=4u
xdp   vbp vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=10u pd=10u
xoff2 vbp en  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xo1   ib1 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=10u pd=10u
xo2   ib2 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=10u pd=10u
xo3   ib3 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=10u pd=10u
xo4   ib4 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=10u pd=10u
xo5   ib5 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=10u pd=10u
xo6   ib6 vbp vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=10u pd=10u

* ------------------------------------------------------------------------------
* Output stage bias
* ------------------------------------------------------------------------------
* quiescent gate of the class-AB pull-ups, 5 uA at twice the density
xd4   vb4  vb4  vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.4p ad=2.4p ps=10u pd=10u
xs4   vb4  ndio vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xoff4 vb4  en   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u

* Start-up gate of the pull-ups, about 300 uA each while the window is open.
* The loop sinks the excess once the references arrive.
xds   vbs  vbs  vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xss   vbs  ndio nss1 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=6u pd=6u
xssa  nss1 en   nss2 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4u pd=4u
xssb  nss2 edb  vss  vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4u pd=4u

* ------------------------------------------------------------------------------
* Input common mode
* ------------------------------------------------------------------------------
* Set vcmi here. It is vdd less the drop on rcmi (tail margin) less the Vsg
* of an input pair replica at the pair current density.
* top switch opens the replica branch in power-down
xtpi  ntpi enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=6u pd=6u
xrcmi ntpi ncmi vss rhigh w=1u l=14u
xrep  ncmi rcmi rcmi vdd sg13_lv_pmos w=16u l=0.2u ng=2 as=4.8p ad=4.8p ps=18u pd=18u
* replica 10 uA plus 5 uA from the level shift
xsnki rcmi ndio vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.6p ad=0.6p ps=4u pd=4u
xsni2 rcmi ndio vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xoff5 rcmi enb  vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u

* level shift, half-size copy of the follower at the same density
xpsi  nlsi vbp  vdd  vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=6u pd=6u
xlsi  nlsi nlsi rcmi vss sg13_lv_nmos w=3u l=0.3u ng=1 as=0.9p ad=0.9p ps=5u pd=5u
xoff6 nlsi enb  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u

* buffer
xbi3  nxi  vbp  vdd  vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.4p ad=2.4p ps=10u pd=10u
xbi1  nxi  nlsi vcmi vss sg13_lv_nmos w=4.5u l=0.3u ng=1 as=1.35p ad=1.35p ps=6.5u pd=6.5u
xbi2  vcmi ngni vss  vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3p ad=3p ps=12u pd=12u
* Shift the pull-down gate 0.3 V below the follower drain (2.5 uA in rshi),
* so the follower keeps its drain margin with vcmi above Vgs of the pull-down.
xrshi nxi  ngni vss rhigh w=0.5u l=44u
xcshi nxi  ngni cap_cmim w=16u l=16u
xsshi ngni ndio vss  vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=2.5u pd=2.5u
xoffd ngni enb  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xbi4  vcmi ngi  vdd  vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=4.8p ad=4.8p ps=18u pd=18u
xcci  nxi  ngi  cap_cmim w=11.5u l=11.5u
xrgi  ngi  vb4  vss rhigh w=0.5u l=150u
xsgi1 ngi  enb  nsgi vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4u pd=4u
xsgi2 nsgi ed   vbs  vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4u pd=4u
xoff7 nxi  enb  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xoff8 ngi  en   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xoff3 vcmi enb  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xdci  vcmi vss  cap_cmim w=120u l=120u

* ------------------------------------------------------------------------------
* Output common mode
* ------------------------------------------------------------------------------
* Set vcmo here, with the ratio of rco1 to rco2.
xtop  ntop enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.2p ad=1.2p ps=6u pd=6u
xrco1 ntop rcmo vss rhigh w=1u l=40u
xrco2 rcmo vss  vss rhigh w=1u l=40u
* 5 uA from the level shift is taken back out of the tap
xsno2 rcmo ndio vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.3p ad=0.3p ps=3u pd=3u

* level shift
xpso  nlso vbp  vdd  vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.2p ad=1.2p ps=6u pd=6u
xlso  nlso nlso rcmo vss sg13_lv_nmos w=3u l=0.3u ng=1 as=0.9p ad=0.9p ps=5u pd=5u
xoff9 nlso enb  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u

* Buffer, a flipped follower. Its 50 uA bias is also what it can source, and
* the pull-down is 40 um wide so that it sinks the switched load at slow_cold
* with its gate no higher than nxo less the shift.
xbo3  nxo  vbp  vdd  vdd sg13_lv_pmos w=40u l=2u ng=10 as=12p ad=12p ps=42u pd=42u
xbo1  nxo  nlso vcmo vss sg13_lv_nmos w=22.5u l=0.3u ng=3 as=6.75p ad=6.75p ps=24.5u pd=24.5u
xbo2  vcmo ngno vss  vss sg13_lv_nmos w=40u l=0.13u ng=8 as=12p ad=12p ps=42u pd=42u
* pull-down gate shift 0.35 V
xrsho nxo  ngno vss rhigh w=0.5u l=52u
xcsho nxo  ngno cap_cmim w=16u l=16u
xssho ngno ndio vss  vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.15p ad=0.15p ps=2.5u pd=2.5u
xoffe ngno enb  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xbo4  vcmo ngo  vdd  vdd sg13_lv_pmos w=16u l=0.13u ng=2 as=4.8p ad=4.8p ps=18u pd=18u
xcco  nxo  ngo  cap_cmim w=11.5u l=11.5u
xrgo  ngo  vb4  vss rhigh w=0.5u l=150u
xsgo1 ngo  enb  nsgo vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4u pd=4u
xsgo2 nsgo ed   vbs  vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.6p ad=0.6p ps=4u pd=4u
xoffa nxo  enb  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xoffb ngo  en   vdd  vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xoffc vcmo enb  vss  vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=3u pd=3u
xdco  vcmo vss  cap_cmim w=80u l=80u

* ------------------------------------------------------------------------------
* Wire and plate parasitics (estimates)
* ------------------------------------------------------------------------------
cwbp  vbp  vss 20f
cwci  vcmi vss 50f
cwco  vcmo vss 50f
cwib  ib1  vss 30f
cbcci ngi  vss 10f
cbcco ngo  vss 10f
cbshi ngni vss 20f
cbsho ngno vss 20f

.ends bias_gen
