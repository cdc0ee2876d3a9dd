* ======================================================================
* repdrv.spice  scaled DQ driver replica with CK-shaped outputs
* ======================================================================

.subckt repdrv in ckp ckn outp outn vdd vss

* ----------------------------------------------------------------------
* Scaled driver stages
* ----------------------------------------------------------------------
xmnq1   q1     in     vss    vss  sg13_lv_nmos w=1.5u   l=0.13u  ng=1  ad=0.51p    as=0.51p    pd=3.68u    ps=3.68u    ; same as the dqdrv first stage, so the line output sees two equal loads
xmpq1   q1     in     vdd    vdd  sg13_lv_pmos w=2.75u  l=0.13u  ng=1  ad=0.935p   as=0.935p   pd=6.18u    ps=6.18u    ; as the dqdrv first stage, switches near vdll/2
xmnq2   q2     q1     vss    vss  sg13_lv_nmos w=3u     l=0.13u  ng=2  ad=0.57p    as=1.02p    pd=3.76u    ps=7.36u    ; drives the third stage and the complement pass gate
xmpq2   q2     q1     vdd    vdd  sg13_lv_pmos w=6u     l=0.13u  ng=2  ad=1.14p    as=2.04p    pd=6.76u    ps=13.36u   ; twice the NMOS for balanced edges
xmnq3   q3     q2     vss    vss  sg13_lv_nmos w=5u     l=0.13u  ng=2  ad=0.95p    as=1.7p     pd=5.76u    ps=11.36u   ; a third of the dqdrv third stage
xmpq3   q3     q2     vdd    vdd  sg13_lv_pmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u   ; twice the NMOS for balanced edges
* The trim load is gate area, not a MIM capacitor, so it follows the
* process corner like the stages it slows. A MIM trim moved the match by
* its own 10 % corner spread.
xmntr   vss    q1     vss    vss  sg13_lv_nmos w=2.84u  l=0.13u  ng=1  ad=0.966p   as=0.966p   pd=6.36u    ps=6.36u    ; trim load, centres the replica match over the corners
xmptr   vdd    q1     vdd    vdd  sg13_lv_pmos w=5.68u  l=0.13u  ng=1  ad=1.931p   as=1.931p   pd=12.04u   ps=12.04u   ; trim load, twice xmntr so the load holds over the swing

* ----------------------------------------------------------------------
* Split output stage
* ----------------------------------------------------------------------
xmntg   q2     vdd    g      vss  sg13_lv_nmos w=5u     l=0.13u  ng=1  ad=1.7p     as=1.7p     pd=10.68u   ps=10.68u   ; pass gate matches the third stage delay on the complement side
xmptg   q2     vss    g      vdd  sg13_lv_pmos w=10u    l=0.13u  ng=1  ad=3.4p     as=3.4p     pd=20.68u   ps=20.68u   ; pass gate, twice xmntg
xmnhp   ep     q3     vss    vss  sg13_lv_nmos w=8u     l=0.13u  ng=4  ad=1.52p    as=2.12p    pd=9.52u    ps=14.12u   ; true output stage, edge into the coupling network near CK slew
xmphp   ep     q3     vdd    vdd  sg13_lv_pmos w=16u    l=0.13u  ng=4  ad=3.04p    as=4.24p    pd=17.52u   ps=26.12u   ; twice xmnhp for balanced edges
xmnhn   en     g      vss    vss  sg13_lv_nmos w=8u     l=0.13u  ng=4  ad=1.52p    as=2.12p    pd=9.52u    ps=14.12u   ; complement output stage, same drive as xmnhp
xmphn   en     g      vdd    vdd  sg13_lv_pmos w=16u    l=0.13u  ng=4  ad=3.04p    as=4.24p    pd=17.52u   ps=26.12u   ; twice xmnhn for balanced edges
xmnx1   en     ep     vss    vss  sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p   as=0.102p   pd=1.28u    ps=1.28u    ; weak cross-couple pulls the two edges together
xmpx1   en     ep     vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u  ng=1  ad=0.204p   as=0.204p   pd=1.88u    ps=1.88u    ; weak cross-couple
xmnx2   ep     en     vss    vss  sg13_lv_nmos w=0.3u   l=0.13u  ng=1  ad=0.102p   as=0.102p   pd=1.28u    ps=1.28u    ; weak cross-couple
xmpx2   ep     en     vdd    vdd  sg13_lv_pmos w=0.6u   l=0.13u  ng=1  ad=0.204p   as=0.204p   pd=1.88u    ps=1.88u    ; weak cross-couple

* ----------------------------------------------------------------------
* Common-mode sense of CK
* ----------------------------------------------------------------------
xrsp    ckp    cm     vss    rppd     w=0.5u l=24u b=3 ; about 50 kohm, loads CK negligibly
xrsn    ckn    cm     vss    rppd     w=0.5u l=24u b=3 ; matches xrsp, midpoint is the CK common mode
xcf     cm     vss    cap_cmim w=18u l=18u ; filters the CK swing off the midpoint

* ----------------------------------------------------------------------
* Swing coupling to CK levels
* ----------------------------------------------------------------------
* The bias resistors and coupling capacitors settle with a 12 ns time
* constant. A bench reads outp and outn only after about 70 ns.
xccp    ep     outp   cap_cmim w=6.8u l=6.8u ; with xcpp and the rx input sets a third of the rail swing
xcpp    outp   vss    cap_cmim w=7.5u l=7.5u ; divider bottom, dominates the rx input capacitance
xrbp    outp   cm     vss    rppd     w=0.5u l=24u b=3 ; about 50 kohm, centres outp on the CK common mode
xccn    en     outn   cap_cmim w=6.8u l=6.8u ; matches xccp
xcpn    outn   vss    cap_cmim w=7.5u l=7.5u ; matches xcpp
xrbn    outn   cm     vss    rppd     w=0.5u l=24u b=3 ; matches xrbp

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
cw_q3          q3     vss  2f     ; spans the output stage fingers
cw_g           g      vss  1f     ; short local wire
cw_ep          ep     vss  2f     ; to the coupling capacitor
cw_en          en     vss  2f     ; to the coupling capacitor
cw_outp        outp   vss  4f     ; to the replica receiver
cw_outn        outn   vss  4f     ; to the replica receiver

.ends repdrv
