* ======================================================================
* rx.spice  complementary rail-to-rail clock receiver
* ======================================================================

.subckt rx inp inn out outb pbias nbias vdd vss

* ----------------------------------------------------------------------
* Tail currents
* ----------------------------------------------------------------------
* The tails use the unit fingers of the bias diodes (2 um NMOS, 5 um
* PMOS) and set the ratio by finger count, since the kit model changes
* the current density with finger width.
xmnt    tn     nbias  vss    vss  sg13_lv_nmos w=56u    l=0.5u   ng=28 ad=10.64p   as=11.24p   pd=66.64u   ps=71.24u   ; 28x the nbias diode, 840 uA at tt for both NMOS pairs
xmpt    tp     pbias  vdd    vdd  sg13_lv_pmos w=120u   l=0.5u   ng=24 ad=22.8p    as=24.3p    pd=129.12u  ps=139.72u  ; 24x the pbias diode, 720 uA at tt for both PMOS pairs

* ----------------------------------------------------------------------
* Half a, rises when inp is above inn
* ----------------------------------------------------------------------
xmn1a   xna    inp    tn     vss  sg13_lv_nmos w=6u     l=0.13u  ng=2  ad=1.14p    as=2.04p    pd=6.76u    ps=13.36u   ; NMOS pair, works for CK common mode 0.5 V and up
xmn2a   a      inn    tn     vss  sg13_lv_nmos w=6u     l=0.13u  ng=2  ad=1.14p    as=2.04p    pd=6.76u    ps=13.36u   ; matches xmn1a
xmp3a   xna    xna    vdd    vdd  sg13_lv_pmos w=6u     l=0.13u  ng=2  ad=1.14p    as=2.04p    pd=6.76u    ps=13.36u   ; mirror diode, wide so a still rises fast near vdd at cm 0.9
xmp4a   a      xna    vdd    vdd  sg13_lv_pmos w=6u     l=0.13u  ng=2  ad=1.14p    as=2.04p    pd=6.76u    ps=13.36u   ; matches xmp3a
xmp1a   xpa    inp    tp     vdd  sg13_lv_pmos w=16u    l=0.13u  ng=4  ad=3.04p    as=4.24p    pd=17.52u   ps=26.12u   ; PMOS pair, works for CK common mode 0.7 V and down
xmp2a   a      inn    tp     vdd  sg13_lv_pmos w=16u    l=0.13u  ng=4  ad=3.04p    as=4.24p    pd=17.52u   ps=26.12u   ; matches xmp1a
xmn3a   xpa    xpa    vss    vss  sg13_lv_nmos w=2.5u   l=0.13u  ng=2  ad=0.475p   as=0.85p    pd=3.26u    ps=6.36u    ; mirror diode, sized with xmp3a for equal edges at both ends of the common-mode range
xmn4a   a      xpa    vss    vss  sg13_lv_nmos w=2.5u   l=0.13u  ng=2  ad=0.475p   as=0.85p    pd=3.26u    ps=6.36u    ; matches xmn3a

* ----------------------------------------------------------------------
* Half b, rises when inn is above inp
* ----------------------------------------------------------------------
xmn1b   xnb    inn    tn     vss  sg13_lv_nmos w=6u     l=0.13u  ng=2  ad=1.14p    as=2.04p    pd=6.76u    ps=13.36u   ; NMOS pair, works for CK common mode 0.5 V and up
xmn2b   b      inp    tn     vss  sg13_lv_nmos w=6u     l=0.13u  ng=2  ad=1.14p    as=2.04p    pd=6.76u    ps=13.36u   ; matches xmn1b
xmp3b   xnb    xnb    vdd    vdd  sg13_lv_pmos w=6u     l=0.13u  ng=2  ad=1.14p    as=2.04p    pd=6.76u    ps=13.36u   ; matches xmp3a
xmp4b   b      xnb    vdd    vdd  sg13_lv_pmos w=6u     l=0.13u  ng=2  ad=1.14p    as=2.04p    pd=6.76u    ps=13.36u   ; matches xmp3b
xmp1b   xpb    inn    tp     vdd  sg13_lv_pmos w=16u    l=0.13u  ng=4  ad=3.04p    as=4.24p    pd=17.52u   ps=26.12u   ; PMOS pair, works for CK common mode 0.7 V and down
xmp2b   b      inp    tp     vdd  sg13_lv_pmos w=16u    l=0.13u  ng=4  ad=3.04p    as=4.24p    pd=17.52u   ps=26.12u   ; matches xmp1b
xmn3b   xpb    xpb    vss    vss  sg13_lv_nmos w=2.5u   l=0.13u  ng=2  ad=0.475p   as=0.85p    pd=3.26u    ps=6.36u    ; matches xmn3a
xmn4b   b      xpb    vss    vss  sg13_lv_nmos w=2.5u   l=0.13u  ng=2  ad=0.475p   as=0.85p    pd=3.26u    ps=6.36u    ; matches xmn3b

* ----------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------
* Each half rises through one path and falls through the other. The weak
* cross-coupled pair ties out to outb, so both switch near the crossing
* of a and b and the duty cycle stays flat over the common-mode range.
xmn6    out    b      vss    vss  sg13_lv_nmos w=2u     l=0.13u  ng=2  ad=0.38p    as=0.68p    pd=2.76u    ps=5.36u    ; drives 20 fF of pi, pd and wire
xmp6    out    b      vdd    vdd  sg13_lv_pmos w=4u     l=0.13u  ng=2  ad=0.76p    as=1.36p    pd=4.76u    ps=9.36u    ; twice xmn6 for balanced edges
xmn7    outb   a      vss    vss  sg13_lv_nmos w=2u     l=0.13u  ng=2  ad=0.38p    as=0.68p    pd=2.76u    ps=5.36u    ; same as xmn6 so a and b see equal loads
xmp7    outb   a      vdd    vdd  sg13_lv_pmos w=4u     l=0.13u  ng=2  ad=0.76p    as=1.36p    pd=4.76u    ps=9.36u    ; same as xmp6
xmnxa   out    outb   vss    vss  sg13_lv_nmos w=1u     l=0.13u  ng=1  ad=0.34p    as=0.34p    pd=2.68u    ps=2.68u    ; weak cross-couple, a quarter of the buffer
xmpxa   out    outb   vdd    vdd  sg13_lv_pmos w=2u     l=0.13u  ng=1  ad=0.68p    as=0.68p    pd=4.68u    ps=4.68u    ; weak cross-couple
xmnxb   outb   out    vss    vss  sg13_lv_nmos w=1u     l=0.13u  ng=1  ad=0.34p    as=0.34p    pd=2.68u    ps=2.68u    ; weak cross-couple
xmpxb   outb   out    vdd    vdd  sg13_lv_pmos w=2u     l=0.13u  ng=1  ad=0.68p    as=0.68p    pd=4.68u    ps=4.68u    ; weak cross-couple

* ----------------------------------------------------------------------
* Output followers
* ----------------------------------------------------------------------
* At either end of the common-mode range one summing-node edge comes
* through a mirror and lags the other. A follower on the opposite node
* lets whichever node moves first start each output edge, so out rises and
* falls alike at every common mode.
xmnfa   vdd    a      out    vss  sg13_lv_nmos w=2u     l=0.13u  ng=1  ad=0.68p    as=0.68p    pd=4.68u    ps=4.68u    ; pulls out up as a rises, near the inverter drive at mid-rail
xmpfa   vss    a      out    vdd  sg13_lv_pmos w=4u     l=0.13u  ng=2  ad=0.76p    as=1.36p    pd=4.76u    ps=9.36u    ; pulls out down as a falls, twice xmnfa
xmnfb   vdd    b      outb   vss  sg13_lv_nmos w=2u     l=0.13u  ng=1  ad=0.68p    as=0.68p    pd=4.68u    ps=4.68u    ; matches xmnfa
xmpfb   vss    b      outb   vdd  sg13_lv_pmos w=4u     l=0.13u  ng=2  ad=0.76p    as=1.36p    pd=4.76u    ps=9.36u    ; matches xmpfa

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
cw_a           a      vss  2f     ; summing node to the detector
cw_b           b      vss  2f     ; summing node to the detector
cw_out         out    vss  3f     ; to the cell edge
cw_outb        outb   vss  3f     ; to the cell edge

.ends rx
