* ==============================================================================
* ota.spice : gain-boosted folded-cascode OTA with SC CMFB
* ==============================================================================
* Junction areas are written as W*0.3u (as, ad) and W+2u (ps, pd).
* The bias reference branches run at fixed current and do not scale with k.
* Fingers are kept at or below their k=1 width, because the models lose the
* width scaling above 10 um per finger. nsk is the finger count of a sink.

.subckt ota inp inn outp outn ibias vcmi vcmo cka ckb rst en vdd vss k=1
.param nsk = {ceil(16*max(k,1)-1e-6)}

* ------------------------------------------------------------------------------
* Enable logic
* ------------------------------------------------------------------------------
xenp   enb    en     vdd    vdd  sg13_lv_pmos w=1u        l=0.13u ng=1  as=0.3p       ad=0.3p       ps=3u           pd=3u
xenn   enb    en     vss    vss  sg13_lv_nmos w=0.5u      l=0.13u ng=1  as=0.15p      ad=0.15p      ps=2.5u         pd=2.5u

* ------------------------------------------------------------------------------
* Local bias from ibias
* ------------------------------------------------------------------------------
* ibias diode, same density as the folding sinks, CMFB reference
xdn    ibias  ibias  vss    vss  sg13_lv_nmos w=3.6u      l=1u    ng=1  as=1.08p      ad=1.08p      ps=5.6u         pd=5.6u
* 10 uA each into the PMOS references
xdm1   vbp    ibias  vss    vss  sg13_lv_nmos w=3.6u      l=1u    ng=1  as=1.08p      ad=1.08p      ps=5.6u         pd=5.6u
xdm2   vbpc   ibias  vss    vss  sg13_lv_nmos w=3.6u      l=1u    ng=1  as=1.08p      ad=1.08p      ps=5.6u         pd=5.6u
xdm3   vbs    ibias  vss    vss  sg13_lv_nmos w=3.6u      l=1u    ng=1  as=1.08p      ad=1.08p      ps=5.6u         pd=5.6u
xdm4   nrp    ibias  vss    vss  sg13_lv_nmos w=3.6u      l=1u    ng=1  as=1.08p      ad=1.08p      ps=5.6u         pd=5.6u
* tail and booster sources, 1 uA/um
xdp    vbp    vbp    vdd    vdd  sg13_lv_pmos w=10u       l=1u    ng=2  as=3p         ad=3p         ps=12u          pd=12u
* output sources, 0.33 uA/um for a low saturation voltage
xdps   vbs    vbs    vdd    vdd  sg13_lv_pmos w=30u       l=1u    ng=3  as=9p         ad=9p         ps=32u          pd=32u
* booster cascode bias, 0.15 V below vdd at the booster source nodes
xrbpc  vdd    nrbpc  vss  rhigh w=1u l=10u
xdpc   vbpc   vbpc   nrbpc  vdd  sg13_lv_pmos w=10u       l=0.5u  ng=2  as=3p         ad=3p         ps=12u          pd=12u
* Booster references from Vgs differences, so that the source and sink Vds
* track the devices rather than a resistor.
xdpr   nrn    vbp    vdd    vdd  sg13_lv_pmos w=10u       l=1u    ng=2  as=3p         ad=3p         ps=12u          pd=12u
* vrefn = Vgs(xrn1) - Vgs(xrn2), 0.12 to 0.18 V
xrn1   nrn    nrn    vss    vss  sg13_lv_nmos w=2u        l=1u    ng=1  as=0.6p       ad=0.6p       ps=4u           pd=4u
xrn2   vdd    nrn    vrefn  vss  sg13_lv_nmos w=10u       l=0.5u  ng=1  as=3p         ad=3p         ps=12u          pd=12u
xdm5   vrefn  ibias  vss    vss  sg13_lv_nmos w=3.6u      l=1u    ng=1  as=1.08p      ad=1.08p      ps=5.6u         pd=5.6u
* vdd - vrefp = Vsg(xrp1) - Vsg(xrp2), 0.13 to 0.17 V
xrp1   nrp    nrp    vdd    vdd  sg13_lv_pmos w=4u        l=1u    ng=1  as=1.2p       ad=1.2p       ps=6u           pd=6u
xrp2   vss    nrp    vrefp  vdd  sg13_lv_pmos w=20u       l=0.5u  ng=2  as=6p         ad=6p         ps=22u          pd=22u
xdpq   vrefp  vbp    vdd    vdd  sg13_lv_pmos w=10u       l=1u    ng=2  as=3p         ad=3p         ps=12u          pd=12u

* power-down clamps, every bias line to its off rail
xoff1  ibias  enb    vss    vss  sg13_lv_nmos w=1u        l=0.13u ng=1  as=0.3p       ad=0.3p       ps=3u           pd=3u
xoff2  vbp    en     vdd    vdd  sg13_lv_pmos w=1u        l=0.13u ng=1  as=0.3p       ad=0.3p       ps=3u           pd=3u
xoff3  vbpc   en     vdd    vdd  sg13_lv_pmos w=1u        l=0.13u ng=1  as=0.3p       ad=0.3p       ps=3u           pd=3u
xoff4  cmc    enb    vss    vss  sg13_lv_nmos w=1u        l=0.13u ng=1  as=0.3p       ad=0.3p       ps=3u           pd=3u
xoff5  gcnp   enb    vss    vss  sg13_lv_nmos w=1u        l=0.13u ng=1  as=0.3p       ad=0.3p       ps=3u           pd=3u
xoff6  gcnn   enb    vss    vss  sg13_lv_nmos w=1u        l=0.13u ng=1  as=0.3p       ad=0.3p       ps=3u           pd=3u
xoff7  vbs    en     vdd    vdd  sg13_lv_pmos w=1u        l=0.13u ng=1  as=0.3p       ad=0.3p       ps=3u           pd=3u
xoff8  gcpp   en     vdd    vdd  sg13_lv_pmos w=1u        l=0.13u ng=1  as=0.3p       ad=0.3p       ps=3u           pd=3u
xoff9  gcpn   en     vdd    vdd  sg13_lv_pmos w=1u        l=0.13u ng=1  as=0.3p       ad=0.3p       ps=3u           pd=3u

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* tail 200 uA
xtail  ntail  vbp    vdd    vdd  sg13_lv_pmos w={200u*k}  l=1u    ng={ceil(20*max(k,1)-1e-6)} as={60p*k}    ad={60p*k}    ps={200u*k+2u}  pd={200u*k+2u}
* weak inversion for gm/Id near 20, bulk on the tail node
xinp   foldn  inp    ntail  ntail sg13_lv_pmos w={160u*k}  l=0.2u  ng={ceil(16*max(k,1)-1e-6)} as={48p*k}    ad={48p*k}    ps={160u*k+2u}  pd={160u*k+2u}
xinn   foldp  inn    ntail  ntail sg13_lv_pmos w={160u*k}  l=0.2u  ng={ceil(16*max(k,1)-1e-6)} as={48p*k}    ad={48p*k}    ps={160u*k+2u}  pd={160u*k+2u}

* ------------------------------------------------------------------------------
* Folding sinks and NMOS cascodes
* ------------------------------------------------------------------------------
* 180 uA each from the CMFB node, L=1u for output resistance at 0.15 V
xsnkn  foldn  cmc    vss    vss  sg13_lv_nmos w={72u*k}   l=1u    ng={nsk}  as={21.6p*k}  ad={21.6p*k}  ps={72u*k+2u}   pd={72u*k+2u}
xsnkp  foldp  cmc    vss    vss  sg13_lv_nmos w={72u*k}   l=1u    ng={nsk}  as={21.6p*k}  ad={21.6p*k}  ps={72u*k+2u}   pd={72u*k+2u}
* boosted, short L keeps the folding pole high
xcasn  outn   gcnn   foldn  vss  sg13_lv_nmos w={48u*k}   l=0.5u  ng={ceil(4.8*max(k,1)-1e-6)}  as={14.4p*k}  ad={14.4p*k}  ps={48u*k+2u}   pd={48u*k+2u}
xcasp  outp   gcnp   foldp  vss  sg13_lv_nmos w={48u*k}   l=0.5u  ng={ceil(4.8*max(k,1)-1e-6)}  as={14.4p*k}  ad={14.4p*k}  ps={48u*k+2u}   pd={48u*k+2u}

* ------------------------------------------------------------------------------
* PMOS sources and cascodes
* ------------------------------------------------------------------------------
* 80 uA each, wide for weak inversion at 0.15 V
xsrcn  srcn   vbs    vdd    vdd  sg13_lv_pmos w={240u*k}  l=1u    ng={ceil(24*max(k,1)-1e-6)} as={72p*k}    ad={72p*k}    ps={240u*k+2u}  pd={240u*k+2u}
xsrcp  srcp   vbs    vdd    vdd  sg13_lv_pmos w={240u*k}  l=1u    ng={ceil(24*max(k,1)-1e-6)} as={72p*k}    ad={72p*k}    ps={240u*k+2u}  pd={240u*k+2u}
* boosted
xcpn   outn   gcpn   srcn   vdd  sg13_lv_pmos w={120u*k}  l=0.5u  ng={ceil(12*max(k,1)-1e-6)} as={36p*k}    ad={36p*k}    ps={120u*k+2u}  pd={120u*k+2u}
xcpp   outp   gcpp   srcp   vdd  sg13_lv_pmos w={120u*k}  l=0.5u  ng={ceil(12*max(k,1)-1e-6)} as={36p*k}    ad={36p*k}    ps={120u*k+2u}  pd={120u*k+2u}

* ------------------------------------------------------------------------------
* NMOS cascode boosters
* ------------------------------------------------------------------------------
* PMOS input because the folding node sits near 0.15 V. The simple load caps the
* booster output near 0.6 V, which keeps the cascode out of a latched triode state.
xbtn   btn    vbp    vdd    vdd  sg13_lv_pmos w={5u*k}    l=1u    ng={ceil(0.5*max(k,1)-1e-6)}  as={1.5p*k}   ad={1.5p*k}   ps={5u*k+2u}    pd={5u*k+2u}
xb1n   bdn    vrefn  btn    vdd  sg13_lv_pmos w={8u*k}    l=1u    ng={ceil(0.8*max(k,1)-1e-6)}  as={2.4p*k}   ad={2.4p*k}   ps={8u*k+2u}    pd={8u*k+2u}
xb2n   gcnn   foldn  btn    vdd  sg13_lv_pmos w={8u*k}    l=1u    ng={ceil(0.8*max(k,1)-1e-6)}  as={2.4p*k}   ad={2.4p*k}   ps={8u*k+2u}    pd={8u*k+2u}
xb3n   bdn    bdn    vss    vss  sg13_lv_nmos w={2u*k}    l=4u    ng={ceil(0.2*max(k,1)-1e-6)}  as={0.6p*k}   ad={0.6p*k}   ps={2u*k+2u}    pd={2u*k+2u}
xb4n   gcnn   bdn    vss    vss  sg13_lv_nmos w={2u*k}    l=4u    ng={ceil(0.2*max(k,1)-1e-6)}  as={0.6p*k}   ad={0.6p*k}   ps={2u*k+2u}    pd={2u*k+2u}

xbtp   btp    vbp    vdd    vdd  sg13_lv_pmos w={5u*k}    l=1u    ng={ceil(0.5*max(k,1)-1e-6)}  as={1.5p*k}   ad={1.5p*k}   ps={5u*k+2u}    pd={5u*k+2u}
xb1p   bdp    vrefn  btp    vdd  sg13_lv_pmos w={8u*k}    l=1u    ng={ceil(0.8*max(k,1)-1e-6)}  as={2.4p*k}   ad={2.4p*k}   ps={8u*k+2u}    pd={8u*k+2u}
xb2p   gcnp   foldp  btp    vdd  sg13_lv_pmos w={8u*k}    l=1u    ng={ceil(0.8*max(k,1)-1e-6)}  as={2.4p*k}   ad={2.4p*k}   ps={8u*k+2u}    pd={8u*k+2u}
xb3p   bdp    bdp    vss    vss  sg13_lv_nmos w={2u*k}    l=4u    ng={ceil(0.2*max(k,1)-1e-6)}  as={0.6p*k}   ad={0.6p*k}   ps={2u*k+2u}    pd={2u*k+2u}
xb4p   gcnp   bdp    vss    vss  sg13_lv_nmos w={2u*k}    l=4u    ng={ceil(0.2*max(k,1)-1e-6)}  as={0.6p*k}   ad={0.6p*k}   ps={2u*k+2u}    pd={2u*k+2u}

* ------------------------------------------------------------------------------
* PMOS cascode boosters
* ------------------------------------------------------------------------------
* Folded NMOS-input amplifiers, the mirror image of the NMOS boosters
xctn   ctn    ibias  vss    vss  sg13_lv_nmos w={1.8u*k}  l=1u    ng={ceil(0.18*max(k,1)-1e-6)}  as={0.54p*k}  ad={0.54p*k}  ps={1.8u*k+2u}  pd={1.8u*k+2u}
xc1n   cd1n   vrefp  ctn    vss  sg13_lv_nmos w={4u*k}    l=1u    ng={ceil(0.4*max(k,1)-1e-6)}  as={1.2p*k}   ad={1.2p*k}   ps={4u*k+2u}    pd={4u*k+2u}
xc2n   cd2n   srcn   ctn    vss  sg13_lv_nmos w={4u*k}    l=1u    ng={ceil(0.4*max(k,1)-1e-6)}  as={1.2p*k}   ad={1.2p*k}   ps={4u*k+2u}    pd={4u*k+2u}
xc3n   cd1n   vbp    vdd    vdd  sg13_lv_pmos w={5u*k}    l=1u    ng={ceil(0.5*max(k,1)-1e-6)}  as={1.5p*k}   ad={1.5p*k}   ps={5u*k+2u}    pd={5u*k+2u}
xc4n   cd2n   vbp    vdd    vdd  sg13_lv_pmos w={5u*k}    l=1u    ng={ceil(0.5*max(k,1)-1e-6)}  as={1.5p*k}   ad={1.5p*k}   ps={5u*k+2u}    pd={5u*k+2u}
xc5n   cc1n   vbpc   cd1n   vdd  sg13_lv_pmos w={2.5u*k}  l=0.5u  ng={ceil(0.25*max(k,1)-1e-6)}  as={0.75p*k}  ad={0.75p*k}  ps={2.5u*k+2u}  pd={2.5u*k+2u}
xc6n   gcpn   vbpc   cd2n   vdd  sg13_lv_pmos w={2.5u*k}  l=0.5u  ng={ceil(0.25*max(k,1)-1e-6)}  as={0.75p*k}  ad={0.75p*k}  ps={2.5u*k+2u}  pd={2.5u*k+2u}
xc7n   cc1n   cc1n   vss    vss  sg13_lv_nmos w={2u*k}    l=4u    ng={ceil(0.2*max(k,1)-1e-6)}  as={0.6p*k}   ad={0.6p*k}   ps={2u*k+2u}    pd={2u*k+2u}
xc8n   gcpn   cc1n   vss    vss  sg13_lv_nmos w={2u*k}    l=4u    ng={ceil(0.2*max(k,1)-1e-6)}  as={0.6p*k}   ad={0.6p*k}   ps={2u*k+2u}    pd={2u*k+2u}

xctp   ctp    ibias  vss    vss  sg13_lv_nmos w={1.8u*k}  l=1u    ng={ceil(0.18*max(k,1)-1e-6)}  as={0.54p*k}  ad={0.54p*k}  ps={1.8u*k+2u}  pd={1.8u*k+2u}
xc1p   cd1p   vrefp  ctp    vss  sg13_lv_nmos w={4u*k}    l=1u    ng={ceil(0.4*max(k,1)-1e-6)}  as={1.2p*k}   ad={1.2p*k}   ps={4u*k+2u}    pd={4u*k+2u}
xc2p   cd2p   srcp   ctp    vss  sg13_lv_nmos w={4u*k}    l=1u    ng={ceil(0.4*max(k,1)-1e-6)}  as={1.2p*k}   ad={1.2p*k}   ps={4u*k+2u}    pd={4u*k+2u}
xc3p   cd1p   vbp    vdd    vdd  sg13_lv_pmos w={5u*k}    l=1u    ng={ceil(0.5*max(k,1)-1e-6)}  as={1.5p*k}   ad={1.5p*k}   ps={5u*k+2u}    pd={5u*k+2u}
xc4p   cd2p   vbp    vdd    vdd  sg13_lv_pmos w={5u*k}    l=1u    ng={ceil(0.5*max(k,1)-1e-6)}  as={1.5p*k}   ad={1.5p*k}   ps={5u*k+2u}    pd={5u*k+2u}
xc5p   cc1p   vbpc   cd1p   vdd  sg13_lv_pmos w={2.5u*k}  l=0.5u  ng={ceil(0.25*max(k,1)-1e-6)}  as={0.75p*k}  ad={0.75p*k}  ps={2.5u*k+2u}  pd={2.5u*k+2u}
xc6p   gcpp   vbpc   cd2p   vdd  sg13_lv_pmos w={2.5u*k}  l=0.5u  ng={ceil(0.25*max(k,1)-1e-6)}  as={0.75p*k}  ad={0.75p*k}  ps={2.5u*k+2u}  pd={2.5u*k+2u}
xc7p   cc1p   cc1p   vss    vss  sg13_lv_nmos w={2u*k}    l=4u    ng={ceil(0.2*max(k,1)-1e-6)}  as={0.6p*k}   ad={0.6p*k}   ps={2u*k+2u}    pd={2u*k+2u}
xc8p   gcpp   cc1p   vss    vss  sg13_lv_nmos w={2u*k}    l=4u    ng={ceil(0.2*max(k,1)-1e-6)}  as={0.6p*k}   ad={0.6p*k}   ps={2u*k+2u}    pd={2u*k+2u}

* ------------------------------------------------------------------------------
* CMFB reference replica
* ------------------------------------------------------------------------------
* One sink finger with its share of a source and of half the tail, about 11 uA.
* The cascode gates are the booster reference gates, so the sink drain sits at
* the folding node voltage. xrcn is three times the width of xrn2 to make up
* for DIBL at its 0.2 V drain.
xrsc   nrsc   vbs    vdd    vdd  sg13_lv_pmos w={240u*k/nsk} l=1u    ng=2  as={72p*k/nsk}   ad={72p*k/nsk}   ps={240u*k/nsk+2u}  pd={240u*k/nsk+2u}
xrcp   vcmr   nrp    nrsc   vdd  sg13_lv_pmos w={160u*k/nsk} l=0.5u  ng=1  as={48p*k/nsk}   ad={48p*k/nsk}   ps={160u*k/nsk+2u}  pd={160u*k/nsk+2u}
xrtl   nrtl   vbp    vdd    vdd  sg13_lv_pmos w={100u*k/nsk} l=1u    ng=1  as={30p*k/nsk}   ad={30p*k/nsk}   ps={100u*k/nsk+2u}  pd={100u*k/nsk+2u}
xrin   nrsk   vcmi   nrtl   nrtl sg13_lv_pmos w={160u*k/nsk} l=0.2u  ng=1  as={48p*k/nsk}   ad={48p*k/nsk}   ps={160u*k/nsk+2u}  pd={160u*k/nsk+2u}
xrcn   vcmr   nrn    nrsk   vss  sg13_lv_nmos w={240u*k/nsk} l=0.5u  ng=2  as={72p*k/nsk}   ad={72p*k/nsk}   ps={240u*k/nsk+2u}  pd={240u*k/nsk+2u}
xrsk   nrsk   vcmr   vss    vss  sg13_lv_nmos w={72u*k/nsk}  l=1u    ng=1  as={21.6p*k/nsk} ad={21.6p*k/nsk} ps={72u*k/nsk+2u}   pd={72u*k/nsk+2u}
xoff10 vcmr   enb    vss    vss  sg13_lv_nmos w=1u           l=0.13u ng=1  as=0.3p          ad=0.3p          ps=3u               pd=3u

* ------------------------------------------------------------------------------
* Switched-capacitor CMFB
* ------------------------------------------------------------------------------
* cc 200 fF from each output to cmc, cs 800 fF refreshed to vcmo and vcmr.
* cs at four times cc leaves 0.2 of a common-mode error after each refresh,
* so the output common mode settles within a few samples of the release.
xccp  outp cmc  cap_cmim w={11.55u*sqrt(k)} l={11.55u*sqrt(k)}
xccn  outn cmc  cap_cmim w={11.55u*sqrt(k)} l={11.55u*sqrt(k)}
xcsp  csp1 csp2 cap_cmim w={23.1u*sqrt(k)}  l={23.1u*sqrt(k)}
xcsn  csn1 csn2 cap_cmim w={23.1u*sqrt(k)}  l={23.1u*sqrt(k)}

* core-rail clocks for the cmc-side switches
xkap  ckab   cka    vdd    vdd  sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=2.6u pd=2.6u
xkan  ckab   cka    vss    vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=2.3u pd=2.3u
xkbp  ckbb   ckb    vdd    vdd  sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.18p ad=0.18p ps=2.6u pd=2.6u
xkbn  ckbb   ckb    vss    vss  sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=2.3u pd=2.3u
xlap  cklv_a ckab   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=2.6u pd=2.6u
xlan  cklv_a ckab   vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=2.3u pd=2.3u
xlbp  cklv_b ckbb   vdd    vdd  sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.18p ad=0.18p ps=2.6u pd=2.6u
xlbn  cklv_b ckbb   vss    vss  sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=2.3u pd=2.3u

* About 3 ns of delay on the output-side gates, so that the cmc side of cs
* opens first and the charge of the output-side switches never reaches cmc.
xrda  cka    ckad   vss  rhigh w=0.5u l=50u
xcda  ckad   vss    cap_cmim w=3.2u l=3.2u
xrdb  ckb    ckbd   vss  rhigh w=0.5u l=50u
xcdb  ckbd   vss    cap_cmim w=3.2u l=3.2u

* Minimum switches, because their channel charge sets the CMFB offset. The cmc
* side uses thin-oxide devices on the core-rail clocks for ten times less charge.
* cka: cs to references
xsw1  csp1 ckad   vcmo vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=2.3u pd=2.3u
xsw2  csn1 ckad   vcmo vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=2.3u pd=2.3u
xsw3  csp2 cklv_a vcmr vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=2.3u pd=2.3u
xsw4  csn2 cklv_a vcmr vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=2.3u pd=2.3u
* ckb: cs across cc
xsw5  csp1 ckbd   outp vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=2.3u pd=2.3u
xsw6  csn1 ckbd   outn vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.09p ad=0.09p ps=2.3u pd=2.3u
xsw7  csp2 cklv_b cmc  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=2.3u pd=2.3u
xsw8  csn2 cklv_b cmc  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.09p ad=0.09p ps=2.3u pd=2.3u
* rst: outputs to vcmo and cmc to the replica
xrs1  outp rst    vcmo vss sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.2p  ad=1.2p  ps=6u   pd=6u
xrs2  outn rst    vcmo vss sg13_hv_nmos w=4u   l=0.45u ng=1 as=1.2p  ad=1.2p  ps=6u   pd=6u
xrs3  cmc  rst    vcmr vss sg13_hv_nmos w=1u   l=0.45u ng=1 as=0.3p  ad=0.3p  ps=3u   pd=3u

* ------------------------------------------------------------------------------
* Wire and plate parasitics (estimates)
* ------------------------------------------------------------------------------
cwop  outp  vss 30f
cwon  outn  vss 30f
cwfp  foldp vss 15f
cwfn  foldn vss 15f
cwip  inp   vss 10f
cwin  inn   vss 10f
cwcm  cmc   vss 20f
cbccp cmc   vss 10f
cbccn cmc   vss 10f
cbcs1 csp2  vss 5f
cbcs2 csn2  vss 5f
cwcr  vcmr  vss 15f
cwka  ckad  vss 5f
cwkb  ckbd  vss 5f

* output compensation, 0.3 pF x k per side
* The light-load transfers (C12 into C13) had the least phase margin, 53 deg
* at k=2.15, so each output carries a fixed load.
xcop  outp  vss  cap_cmim w={14.1u*sqrt(k)} l={14.1u*sqrt(k)}
xcon  outn  vss  cap_cmim w={14.1u*sqrt(k)} l={14.1u*sqrt(k)}

.ends ota
