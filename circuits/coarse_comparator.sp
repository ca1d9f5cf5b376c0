* ==============================================================================
* coarse_comparator.sp
* Double-tail latch comparator on the top plates
* ==============================================================================
* strobe high evaluates. In reset the pair's common source is pulled to VDD,
* so the pair is cut off and its gate charge on the top plates does not follow
* the input.
.subckt coarse_comparator inp inn strobe q qb vdd vss

* ------------------------------------------------------------------------------
* Local strobe inverter
* ------------------------------------------------------------------------------
* drives the latch reset devices alone
xsip   strobe_b  strobe    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xsin   strobe_b  strobe    vss   vss  sg13_lv_nmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* tail: narrow, so the pair runs at low overdrive and the first stage has gain
* at ff, 1.14 V, 100 C; 0.8 um missed the delay at ss, 1.14 V, 100 C
xmt1   cs        strobe    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
* pair: widest for 19 fF in reset (20 fF budget), 7.6 um2 for 2 mV sigma
xm1    dp        inp       cs    vss  sg13_lv_nmos  w=9.5u  l=0.8u   as=3.23p  ad=3.23p  ps=19.68u  pd=19.68u
xm2    dn        inn       cs    vss  sg13_lv_nmos  w=9.5u  l=0.8u   as=3.23p  ad=3.23p  ps=19.68u  pd=19.68u
* precharge: 3 um brings dp and dn back to VDD before the next DAC launch
xmr1   dp        strobe    vdd   vdd  sg13_lv_pmos  w=3u    l=0.13u  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xmr2   dn        strobe    vdd   vdd  sg13_lv_pmos  w=3u    l=0.13u  as=1.02p  ad=1.02p  ps=6.68u   pd=6.68u
xmu    cs        strobe    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u

* ------------------------------------------------------------------------------
* Latch stage
* ------------------------------------------------------------------------------
* PMOS inputs turn on while dp and dn are still high and the pair is still in
* saturation. At 0.2 um the kit's 2 nm length mismatch made them the largest
* share after the pair, and longer than 0.3 um missed the delay.
xmp1   xp        dp        vdd   vdd  sg13_lv_pmos  w=9u    l=0.3u   as=3.06p  ad=3.06p  ps=18.68u  pd=18.68u
xmp2   xn        dn        vdd   vdd  sg13_lv_pmos  w=9u    l=0.3u   as=3.06p  ad=3.06p  ps=18.68u  pd=18.68u
* regeneration PMOS: in series under the inputs, so their share stays small
xml1   outp      outn      xp    vdd  sg13_lv_pmos  w=4u    l=0.2u   as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xml2   outn      outp      xn    vdd  sg13_lv_pmos  w=4u    l=0.2u   as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
* NMOS trip pair: 0.4 um raises its threshold, so the outputs integrate longer
xml3   outp      outn      vss   vss  sg13_lv_nmos  w=1u    l=0.4u   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
xml4   outn      outp      vss   vss  sg13_lv_nmos  w=1u    l=0.4u   as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
* reset: narrow for a small kick onto the outputs at the strobe
xmz1   outp      strobe_b  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
xmz2   outn      strobe_b  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u

* ------------------------------------------------------------------------------
* Set-reset output stage
* ------------------------------------------------------------------------------
* outp and outn rest low in reset and see the same gates. outn pulls q down
* directly, outp pulls it up through one inverter, and the weak keeper holds
* q and qb while the latch resets.
xop    opb       outp      vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
xon    opb       outp      vss   vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
xnp    onb       outn      vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
xnn    onb       outn      vss   vss  sg13_lv_nmos  w=1u    l=0.13u  as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
* q drivers: six flop D pins and 21.5 fF of route
xqu    q         opb       vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u
xqd    q         outn      vss   vss  sg13_lv_nmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
* qb drivers: qb is unloaded; the pull-down matches xqd for equal latch loads
xbu    qb        onb       vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
xbd    qb        outp      vss   vss  sg13_lv_nmos  w=2u    l=0.13u  as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
* keeper
xkp1   q         qb        vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
xkn1   q         qb        vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
xkp2   qb        q         vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
xkn2   qb        q         vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u

.ends coarse_comparator
