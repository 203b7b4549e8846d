* ==============================================================================
* ota.spice : gain-boosted folded-cascode OTA with SC CMFB
* ==============================================================================
* Junction areas are written as W*0.3u (as, ad) and W+2u (ps, pd). Fingers are
* at most 10 um wide, because the models lose the width scaling above that.
* Every device that carries current from vdd to vss in the core is thick-oxide
* (sg13_hv) or sits behind one, so that power-down leaves no wide thin-oxide
* device with the full rail across it.

.subckt ota inp inn outp outn ibias vcmi vcmo cka ckb rst en vdd vss k=1 kc=1 ks=1

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------
xenp   enb    en     vdd    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xenn   enb    en     vss    vss   sg13_lv_nmos w=0.5u  l=0.13u ng=1 as=0.15p  ad=0.15p  ps=2.5u  pd=2.5u

* ------------------------------------------------------------------------------
* Bias lines from ibias
* ------------------------------------------------------------------------------
* ibias diode, 10 uA at the density of every NMOS mirror below
xdn    ibias  ibias  vss    vss   sg13_lv_nmos w=3.6u  l=1u    ng=1 as=1.08p  ad=1.08p  ps=5.6u  pd=5.6u

* Each mirror reaches its PMOS diode through an hv switch on en, which holds
* the rail in power-down while the diode is clamped to vdd.
* vbp: tail, booster tails and folding sources, 10 uA
xdm1   nm1    ibias  vss    vss   sg13_lv_nmos w=3.6u  l=1u    ng=1 as=1.08p  ad=1.08p  ps=5.6u  pd=5.6u
xsm1   vbp    en     nm1    vss   sg13_hv_nmos w=2u    l=0.45u ng=1 as=0.6p   ad=0.6p   ps=4u    pd=4u
xdp    vbp    vbp    vdd    vdd   sg13_hv_pmos w=16u   l=0.45u ng=2 as=4.8p   ad=4.8p   ps=18u   pd=18u
* vbs: PMOS sources, 10 uA at their density
xdm2   nm2    ibias  vss    vss   sg13_lv_nmos w=3.6u  l=1u    ng=1 as=1.08p  ad=1.08p  ps=5.6u  pd=5.6u
xsm2   vbs    en     nm2    vss   sg13_hv_nmos w=2u    l=0.45u ng=1 as=0.6p   ad=0.6p   ps=4u    pd=4u
xdps   vbs    vbs    vdd    vdd   sg13_hv_pmos w=29u   l=0.45u ng=3 as=8.7p   ad=8.7p   ps=31u   pd=31u
* vbpc: cascode gate of the PMOS boosters, 5 uA, 0.1 V in rhigh
xdm3   nm3    ibias  vss    vss   sg13_lv_nmos w=1.8u  l=1u    ng=1 as=0.54p  ad=0.54p  ps=3.8u  pd=3.8u
xsm3   vbpc   en     nm3    vss   sg13_hv_nmos w=2u    l=0.45u ng=1 as=0.6p   ad=0.6p   ps=4u    pd=4u
xrbpc  vdd    nrbpc  vss    rhigh w=1u l=20u
xdpc   vbpc   vbpc   nrbpc  vdd   sg13_lv_pmos w=5u    l=0.5u  ng=1 as=1.5p   ad=1.5p   ps=7u    pd=7u
* nbnc: cascode gate of the NMOS boosters, 5 uA, thick-oxide like them
xdp6   nbnc   vbp    vdd    vdd   sg13_hv_pmos w=8u    l=0.45u ng=1 as=2.4p   ad=2.4p   ps=10u   pd=10u
xdnc   nbnc   nbnc   nrbnc  vss   sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xrbnc  nrbnc  vss    vss    rhigh w=1u l=16u

* ------------------------------------------------------------------------------
* Booster references
* ------------------------------------------------------------------------------
* vrefn = Vgs(xrn1) - Vgs(xrn2) sets the folding node to 0.15 V at slow_cold,
* 0.20 V at slow_hot and 0.24 V at fast_hot. xrn1 is narrow on purpose,
* because its width sets the step.
xdpr   nrn    vbp    vdd    vdd   sg13_hv_pmos w=8u    l=0.45u ng=1 as=2.4p   ad=2.4p   ps=10u   pd=10u
xrn1   nrn    nrn    vss    vss   sg13_lv_nmos w=0.5u  l=1u    ng=1 as=0.15p  ad=0.15p  ps=2.5u  pd=2.5u
xsrn   nrd    en     vdd    vss   sg13_hv_nmos w=2u    l=0.45u ng=1 as=0.6p   ad=0.6p   ps=4u    pd=4u
xrn2   nrd    nrn    vrefn  vss   sg13_lv_nmos w=5u    l=0.5u  ng=1 as=1.5p   ad=1.5p   ps=7u    pd=7u
xdm5   vrefn  ibias  vss    vss   sg13_lv_nmos w=1.8u  l=1u    ng=1 as=0.54p  ad=0.54p  ps=3.8u  pd=3.8u
* vdd - vrefp = Vsg(xrp1) - Vsg(xrp2), 0.13 to 0.17 V for the source drains
xdm4   nm4    ibias  vss    vss   sg13_lv_nmos w=1.8u  l=1u    ng=1 as=0.54p  ad=0.54p  ps=3.8u  pd=3.8u
xsm4   nrp    en     nm4    vss   sg13_hv_nmos w=2u    l=0.45u ng=1 as=0.6p   ad=0.6p   ps=4u    pd=4u
xrp1   nrp    nrp    vdd    vdd   sg13_lv_pmos w=2u    l=1u    ng=1 as=0.6p   ad=0.6p   ps=4u    pd=4u
xrp2   vss    nrp    vrefp  vdd   sg13_lv_pmos w=10u   l=0.5u  ng=1 as=3p     ad=3p     ps=12u   pd=12u
xdpq   vrefp  vbp    vdd    vdd   sg13_hv_pmos w=8u    l=0.45u ng=1 as=2.4p   ad=2.4p   ps=10u   pd=10u

* ------------------------------------------------------------------------------
* Power-down clamps
* ------------------------------------------------------------------------------
* Gates go to the rail that turns their devices off. The booster outputs and
* vrefp go to vss, so that no thin-oxide NMOS of a booster holds the rail.
xoff1  ibias  enb    vss    vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff2  vbp    en     vdd    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff3  vbs    en     vdd    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff4  cmc    enb    vss    vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff5  gcnp   enb    vss    vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff6  gcnn   enb    vss    vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff7  vrefp  enb    vss    vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff8  gcpp   enb    vss    vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff9  gcpn   enb    vss    vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff10 vcmr   enb    vss    vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff11 vbpc   en     vdd    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff12 nbnc   enb    vss    vss   sg13_lv_nmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff13 bc1n   en     vdd    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u
xoff14 bc1p   en     vdd    vdd   sg13_lv_pmos w=1u    l=0.13u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Tail 330 uA x k, hv for leakage, 0.16 V saturation inside its 0.25 V margin.
* 10 % more than 300 uA cut the slow_hot settling error of the summer from
* 1.79 to 1.46 %.
xtail  ntail  vbp    vdd    vdd   sg13_hv_pmos w={530u*k} l=0.45u ng={ceil(53*k-1e-6)} as={159p*k} ad={159p*k} ps={530u*k+2u} pd={530u*k+2u}
* weak inversion (gm/Id 17 to 27 over the corners), L=0.3u for less flicker
* and drain conductance
xinp   foldn  inp    ntail  ntail sg13_lv_pmos w={300u*k} l=0.3u  ng={ceil(30*k-1e-6)} as={90p*k}  ad={90p*k}  ps={300u*k+2u} pd={300u*k+2u}
xinn   foldp  inn    ntail  ntail sg13_lv_pmos w={300u*k} l=0.3u  ng={ceil(30*k-1e-6)} as={90p*k}  ad={90p*k}  ps={300u*k+2u} pd={300u*k+2u}

* ------------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ------------------------------------------------------------------------------
* Half the pair current plus a source's, 166 uA x k at slow_hot, set by the
* CMFB node, and as wide as that current with the sources at ks. Thick oxide
* halves the drain conductance of a thin-oxide sink at 0.2 V, which keeps
* booster noise off the output. Moderate inversion (gm/Id near 10) for low
* noise per current.
xsnkn  foldn  cmc    vss    vss   sg13_hv_nmos w={200u*k*(11+3*ks)/14} l=1u ng={ceil(20*k*(11+3*ks)/14-1e-6)} as={60p*k*(11+3*ks)/14} ad={60p*k*(11+3*ks)/14} ps={200u*k*(11+3*ks)/14+2u} pd={200u*k*(11+3*ks)/14+2u}
xsnkp  foldp  cmc    vss    vss   sg13_hv_nmos w={200u*k*(11+3*ks)/14} l=1u ng={ceil(20*k*(11+3*ks)/14-1e-6)} as={60p*k*(11+3*ks)/14} ad={60p*k*(11+3*ks)/14} ps={200u*k*(11+3*ks)/14+2u} pd={200u*k*(11+3*ks)/14+2u}
* boosted, short and narrow for a small gate load on the booster
xcasn  outn   gcnn   foldn  vss   sg13_lv_nmos w={40u*k}  l=0.2u  ng={ceil(4*k-1e-6)}  as={12p*k}  ad={12p*k}  ps={40u*k+2u}  pd={40u*k+2u}
xcasp  outp   gcnp   foldp  vss   sg13_lv_nmos w={40u*k}  l=0.2u  ng={ceil(4*k-1e-6)}  as={12p*k}  ad={12p*k}  ps={40u*k+2u}  pd={40u*k+2u}

* ------------------------------------------------------------------------------
* PMOS sources and cascodes
* ------------------------------------------------------------------------------
* 45 uA x k each by the mirror ratio, a third of the pair current for low
* noise. Thick oxide for leakage, and short so that vbs settles within the
* reset. While the OTA slews, only these sources pull an output up, so ks
* multiplies them in a block whose output steps by most of full scale from
* one phase to the next.
xsrcn  srcn   vbs    vdd    vdd   sg13_hv_pmos w={130u*k*ks} l=0.45u ng={ceil(13*k*ks-1e-6)} as={39p*k*ks} ad={39p*k*ks} ps={130u*k*ks+2u} pd={130u*k*ks+2u}
xsrcp  srcp   vbs    vdd    vdd   sg13_hv_pmos w={130u*k*ks} l=0.45u ng={ceil(13*k*ks-1e-6)} as={39p*k*ks} ad={39p*k*ks} ps={130u*k*ks+2u} pd={130u*k*ks+2u}
* boosted, bulk on the source for a low Vsg within the booster's range
xcpn   outn   gcpn   srcn   srcn  sg13_lv_pmos w={80u*k}  l=0.3u  ng={ceil(8*k-1e-6)}  as={24p*k}  ad={24p*k}  ps={80u*k+2u}  pd={80u*k+2u}
xcpp   outp   gcpp   srcp   srcp  sg13_lv_pmos w={80u*k}  l=0.3u  ng={ceil(8*k-1e-6)}  as={24p*k}  ad={24p*k}  ps={80u*k+2u}  pd={80u*k+2u}

* ------------------------------------------------------------------------------
* NMOS cascode boosters
* ------------------------------------------------------------------------------
* Folded PMOS-input amplifiers, so that the output reaches the cascode gate at
* every corner. The sinks (10 uA) exceed the tail (8.8 uA): with a smaller
* sink the folding node collapses when the input saturates and the booster
* latches the cascode off. The booster is fast enough to keep its doublet
* above the loop crossovers.
xbtn   btn    vbp    vdd    vdd   sg13_hv_pmos w={14u*k}  l=0.45u ng={ceil(1.4*k-1e-6)} as={4.2p*k}  ad={4.2p*k}  ps={14u*k+2u}  pd={14u*k+2u}
xb1n   bd1n   vrefn  btn    vdd   sg13_lv_pmos w={20u*k}  l=0.5u  ng={ceil(2*k-1e-6)}   as={6p*k}    ad={6p*k}    ps={20u*k+2u}  pd={20u*k+2u}
xb2n   bd2n   foldn  btn    vdd   sg13_lv_pmos w={20u*k}  l=0.5u  ng={ceil(2*k-1e-6)}   as={6p*k}    ad={6p*k}    ps={20u*k+2u}  pd={20u*k+2u}
xb3n   bd1n   ibias  vss    vss   sg13_lv_nmos w={3.6u*k} l=1u    ng=1                   as={1.08p*k} ad={1.08p*k} ps={3.6u*k+2u} pd={3.6u*k+2u}
xb4n   bd2n   ibias  vss    vss   sg13_lv_nmos w={3.6u*k} l=1u    ng=1                   as={1.08p*k} ad={1.08p*k} ps={3.6u*k+2u} pd={3.6u*k+2u}
xb5n   bc1n   nbnc   bd1n   vss   sg13_hv_nmos w={2u*k}   l=0.45u ng=1                   as={0.6p*k}  ad={0.6p*k}  ps={2u*k+2u}   pd={2u*k+2u}
xb6n   gcnn   nbnc   bd2n   vss   sg13_hv_nmos w={2u*k}   l=0.45u ng=1                   as={0.6p*k}  ad={0.6p*k}  ps={2u*k+2u}   pd={2u*k+2u}
xb7n   bc1n   bc1n   vdd    vdd   sg13_lv_pmos w={2u*k}   l=2u    ng=1                   as={0.6p*k}  ad={0.6p*k}  ps={2u*k+2u}   pd={2u*k+2u}
xb8n   gcnn   bc1n   vdd    vdd   sg13_lv_pmos w={2u*k}   l=2u    ng=1                   as={0.6p*k}  ad={0.6p*k}  ps={2u*k+2u}   pd={2u*k+2u}

xbtp   btp    vbp    vdd    vdd   sg13_hv_pmos w={14u*k}  l=0.45u ng={ceil(1.4*k-1e-6)} as={4.2p*k}  ad={4.2p*k}  ps={14u*k+2u}  pd={14u*k+2u}
xb1p   bd1p   vrefn  btp    vdd   sg13_lv_pmos w={20u*k}  l=0.5u  ng={ceil(2*k-1e-6)}   as={6p*k}    ad={6p*k}    ps={20u*k+2u}  pd={20u*k+2u}
xb2p   bd2p   foldp  btp    vdd   sg13_lv_pmos w={20u*k}  l=0.5u  ng={ceil(2*k-1e-6)}   as={6p*k}    ad={6p*k}    ps={20u*k+2u}  pd={20u*k+2u}
xb3p   bd1p   ibias  vss    vss   sg13_lv_nmos w={3.6u*k} l=1u    ng=1                   as={1.08p*k} ad={1.08p*k} ps={3.6u*k+2u} pd={3.6u*k+2u}
xb4p   bd2p   ibias  vss    vss   sg13_lv_nmos w={3.6u*k} l=1u    ng=1                   as={1.08p*k} ad={1.08p*k} ps={3.6u*k+2u} pd={3.6u*k+2u}
xb5p   bc1p   nbnc   bd1p   vss   sg13_hv_nmos w={2u*k}   l=0.45u ng=1                   as={0.6p*k}  ad={0.6p*k}  ps={2u*k+2u}   pd={2u*k+2u}
xb6p   gcnp   nbnc   bd2p   vss   sg13_hv_nmos w={2u*k}   l=0.45u ng=1                   as={0.6p*k}  ad={0.6p*k}  ps={2u*k+2u}   pd={2u*k+2u}
xb7p   bc1p   bc1p   vdd    vdd   sg13_lv_pmos w={2u*k}   l=2u    ng=1                   as={0.6p*k}  ad={0.6p*k}  ps={2u*k+2u}   pd={2u*k+2u}
xb8p   gcnp   bc1p   vdd    vdd   sg13_lv_pmos w={2u*k}   l=2u    ng=1                   as={0.6p*k}  ad={0.6p*k}  ps={2u*k+2u}   pd={2u*k+2u}

* ------------------------------------------------------------------------------
* PMOS cascode boosters
* ------------------------------------------------------------------------------
* Folded NMOS-input amplifiers. The folding sources (8 uA) exceed the tail
* (6 uA) for the same reason as above.
xctn   ctn    ibias  vss    vss   sg13_lv_nmos w={2.16u*k} l=1u   ng=1                   as={0.65p*k} ad={0.65p*k} ps={2.16u*k+2u} pd={2.16u*k+2u}
xc1n   cd1n   vrefp  ctn    vss   sg13_lv_nmos w={10u*k}  l=0.5u  ng={ceil(1*k-1e-6)}   as={3p*k}    ad={3p*k}    ps={10u*k+2u}  pd={10u*k+2u}
xc2n   cd2n   srcn   ctn    vss   sg13_lv_nmos w={10u*k}  l=0.5u  ng={ceil(1*k-1e-6)}   as={3p*k}    ad={3p*k}    ps={10u*k+2u}  pd={10u*k+2u}
xc3n   cd1n   vbp    vdd    vdd   sg13_hv_pmos w={12.8u*k} l=0.45u ng={ceil(1.28*k-1e-6)} as={3.84p*k} ad={3.84p*k} ps={12.8u*k+2u} pd={12.8u*k+2u}
xc4n   cd2n   vbp    vdd    vdd   sg13_hv_pmos w={12.8u*k} l=0.45u ng={ceil(1.28*k-1e-6)} as={3.84p*k} ad={3.84p*k} ps={12.8u*k+2u} pd={12.8u*k+2u}
xc5n   cc1n   vbpc   cd1n   vdd   sg13_lv_pmos w={2.5u*k} l=0.5u  ng=1                   as={0.75p*k} ad={0.75p*k} ps={2.5u*k+2u} pd={2.5u*k+2u}
xc6n   gcpn   vbpc   cd2n   vdd   sg13_lv_pmos w={2.5u*k} l=0.5u  ng=1                   as={0.75p*k} ad={0.75p*k} ps={2.5u*k+2u} pd={2.5u*k+2u}
xc7n   cc1n   cc1n   vss    vss   sg13_lv_nmos w={2u*k}   l=4u    ng=1                   as={0.6p*k}  ad={0.6p*k}  ps={2u*k+2u}   pd={2u*k+2u}
xc8n   gcpn   cc1n   vss    vss   sg13_lv_nmos w={2u*k}   l=4u    ng=1                   as={0.6p*k}  ad={0.6p*k}  ps={2u*k+2u}   pd={2u*k+2u}

xctp   ctp    ibias  vss    vss   sg13_lv_nmos w={2.16u*k} l=1u   ng=1                   as={0.65p*k} ad={0.65p*k} ps={2.16u*k+2u} pd={2.16u*k+2u}
xc1p   cd1p   vrefp  ctp    vss   sg13_lv_nmos w={10u*k}  l=0.5u  ng={ceil(1*k-1e-6)}   as={3p*k}    ad={3p*k}    ps={10u*k+2u}  pd={10u*k+2u}
xc2p   cd2p   srcp   ctp    vss   sg13_lv_nmos w={10u*k}  l=0.5u  ng={ceil(1*k-1e-6)}   as={3p*k}    ad={3p*k}    ps={10u*k+2u}  pd={10u*k+2u}
xc3p   cd1p   vbp    vdd    vdd   sg13_hv_pmos w={12.8u*k} l=0.45u ng={ceil(1.28*k-1e-6)} as={3.84p*k} ad={3.84p*k} ps={12.8u*k+2u} pd={12.8u*k+2u}
xc4p   cd2p   vbp    vdd    vdd   sg13_hv_pmos w={12.8u*k} l=0.45u ng={ceil(1.28*k-1e-6)} as={3.84p*k} ad={3.84p*k} ps={12.8u*k+2u} pd={12.8u*k+2u}
xc5p   cc1p   vbpc   cd1p   vdd   sg13_lv_pmos w={2.5u*k} l=0.5u  ng=1                   as={0.75p*k} ad={0.75p*k} ps={2.5u*k+2u} pd={2.5u*k+2u}
xc6p   gcpp   vbpc   cd2p   vdd   sg13_lv_pmos w={2.5u*k} l=0.5u  ng=1                   as={0.75p*k} ad={0.75p*k} ps={2.5u*k+2u} pd={2.5u*k+2u}
xc7p   cc1p   cc1p   vss    vss   sg13_lv_nmos w={2u*k}   l=4u    ng=1                   as={0.6p*k}  ad={0.6p*k}  ps={2u*k+2u}   pd={2u*k+2u}
xc8p   gcpp   cc1p   vss    vss   sg13_lv_nmos w={2u*k}   l=4u    ng=1                   as={0.6p*k}  ad={0.6p*k}  ps={2u*k+2u}   pd={2u*k+2u}

* ------------------------------------------------------------------------------
* CMFB reference replica
* ------------------------------------------------------------------------------
* An eighth of one side at the same densities, about 30 uA x k, which charges
* cmc through the reset switch before rst falls. The cascode gates copy the
* booster references, so the replica sink sits near the folding node voltage.
xrsc   nrsc   vbs    vdd    vdd   sg13_hv_pmos w={16.25u*k*ks} l=0.45u ng={ceil(1.625*k*ks-1e-6)} as={4.88p*k*ks} ad={4.88p*k*ks} ps={16.25u*k*ks+2u} pd={16.25u*k*ks+2u}
xrcp   vcmr   nrp    nrsc   vdd   sg13_lv_pmos w={11.2u*k}  l=0.5u  ng={ceil(1.12*k-1e-6)}  as={3.36p*k} ad={3.36p*k} ps={11.2u*k+2u}  pd={11.2u*k+2u}
xrtl   nrtl   vbp    vdd    vdd   sg13_hv_pmos w={33.1u*k}  l=0.45u ng={ceil(3.31*k-1e-6)}  as={9.94p*k} ad={9.94p*k} ps={33.1u*k+2u}  pd={33.1u*k+2u}
xrin   nrsk   vcmi   nrtl   nrtl  sg13_lv_pmos w={37.5u*k}  l=0.3u  ng={ceil(3.75*k-1e-6)}  as={11.25p*k} ad={11.25p*k} ps={37.5u*k+2u} pd={37.5u*k+2u}
xrcn   vcmr   nrn    nrsk   vss   sg13_lv_nmos w={10u*k}    l=0.5u  ng={ceil(1*k-1e-6)}     as={3p*k}    ad={3p*k}    ps={10u*k+2u}    pd={10u*k+2u}
xrsk   nrsk   vcmr   vss    vss   sg13_hv_nmos w={25u*k*(11+3*ks)/14} l=1u ng={ceil(2.5*k*(11+3*ks)/14-1e-6)} as={7.5p*k*(11+3*ks)/14} ad={7.5p*k*(11+3*ks)/14} ps={25u*k*(11+3*ks)/14+2u} pd={25u*k*(11+3*ks)/14+2u}

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------------
* cc 200 fF x k, and two banks of cs at 100 fF x k refreshed to vcmo and vcmr
* in turn, so that cc is refreshed twice a sample with no more than 100 fF of
* cs across it in any phase. At 300 fF of cs the common-mode loop of the idle phases crossed at 140 MHz,
* into the NMOS booster's resonance (32 deg), and at 100 fF the summer's
* common-mode loop crossed between its second pole and zero (49 deg).
xccp   outp   cmc    cap_cmim w={11.55u*sqrt(k)} l={11.55u*sqrt(k)}
xccn   outn   cmc    cap_cmim w={11.55u*sqrt(k)} l={11.55u*sqrt(k)}
xcsp   csp1   csp2   cap_cmim w={8.16u*sqrt(k)} l={8.16u*sqrt(k)}
xcsn   csn1   csn2   cap_cmim w={8.16u*sqrt(k)} l={8.16u*sqrt(k)}
* Second bank, refreshed in ckb and put across cc in cka, so that cc is
* refreshed twice a sample without a larger cs in any one phase.
xcqp   csq1   csq2   cap_cmim w={8.16u*sqrt(k)} l={8.16u*sqrt(k)}
xcqn   csr1   csr2   cap_cmim w={8.16u*sqrt(k)} l={8.16u*sqrt(k)}

* core-rail inverted clocks for the PMOS switches on the cmc side
xkap   ckab   cka    vdd    vdd   sg13_hv_pmos w=0.6u  l=0.45u ng=1 as=0.18p  ad=0.18p  ps=2.6u  pd=2.6u
xkan   ckab   cka    vss    vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
xkbp   ckbb   ckb    vdd    vdd   sg13_hv_pmos w=0.6u  l=0.45u ng=1 as=0.18p  ad=0.18p  ps=2.6u  pd=2.6u
xkbn   ckbb   ckb    vss    vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u

* About 3 ns of delay on the output-side gates, so that the cmc side of cs
* opens first and the charge of the output-side switches never reaches cmc.
xrda   cka    ckad   vss    rhigh w=0.5u l=50u
xcda   ckad   vss    cap_cmim w=3.2u l=3.2u
xrdb   ckb    ckbd   vss    rhigh w=0.5u l=50u
xcdb   ckbd   vss    cap_cmim w=3.2u l=3.2u

* Minimum switches, because their channel charge sets the CMFB offset. cmc and
* vcmr sit near 0.7 V on the thick-oxide sinks, where a thin-oxide NMOS on the
* core rail barely conducts and an hv NMOS on 3.3 V left a 5 mV common-mode
* error, so the cmc side uses thin-oxide PMOS switches.
* cka: cs to references
xsw1   csp1   ckad   vcmo   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
xsw2   csn1   ckad   vcmo   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
xsw3   csp2   ckab   vcmr   vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
xsw4   csn2   ckab   vcmr   vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
* ckb: cs across cc
xsw5   csp1   ckbd   outp   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
xsw6   csn1   ckbd   outn   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
xsw7   csp2   ckbb   cmc    vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
xsw8   csn2   ckbb   cmc    vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
* ckb: second bank to references
xsw9   csq1   ckbd   vcmo   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
xsw10  csr1   ckbd   vcmo   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
xsw11  csq2   ckbb   vcmr   vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
xsw12  csr2   ckbb   vcmr   vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
* cka: second bank across cc
xsw13  csq1   ckad   outp   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
xsw14  csr1   ckad   outn   vss   sg13_hv_nmos w=0.3u  l=0.45u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
xsw15  csq2   ckab   cmc    vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
xsw16  csr2   ckab   cmc    vdd   sg13_lv_pmos w=0.3u  l=0.13u ng=1 as=0.09p  ad=0.09p  ps=2.3u  pd=2.3u
* rst: outputs to vcmo and cmc to the replica
xrs1   outp   rst    vcmo   vss   sg13_hv_nmos w=4u    l=0.45u ng=1 as=1.2p   ad=1.2p   ps=6u    pd=6u
xrs2   outn   rst    vcmo   vss   sg13_hv_nmos w=4u    l=0.45u ng=1 as=1.2p   ad=1.2p   ps=6u    pd=6u
xrs3   cmc    rst    vcmr   vss   sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.3p   ad=0.3p   ps=3u    pd=3u

* ------------------------------------------------------------------------------
* Wire and plate parasitics (estimates)
* ------------------------------------------------------------------------------
cwop   outp   vss    30f
cwon   outn   vss    30f
cwfp   foldp  vss    15f
cwfn   foldn  vss    15f
cwip   inp    vss    10f
cwin   inn    vss    10f
cwcm   cmc    vss    20f
cbccp  cmc    vss    10f
cbccn  cmc    vss    10f
cbcs1  csp2   vss    5f
cbcs2  csn2   vss    5f
cbcs3  csq2   vss    5f
cbcs4  csr2   vss    5f
cwcr   vcmr   vss    15f
cwka   ckad   vss    5f
cwkb   ckbd   vss    5f

* ------------------------------------------------------------------------------
* Output compensation
* ------------------------------------------------------------------------------
* 0.7 pF x k x kc per side. The light-load transfers (C12 into C13) cross
* over near the NMOS booster's doublet without it. kc raises it where the
* drawn wiring of the folding nodes has pulled that doublet down.
xcop   outp   vss    cap_cmim w={21.6u*sqrt(k*kc)} l={21.6u*sqrt(k*kc)}
xcon   outn   vss    cap_cmim w={21.6u*sqrt(k*kc)} l={21.6u*sqrt(k*kc)}

.ends ota
