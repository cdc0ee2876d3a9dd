* ======================================================================
* vreg.spice  regulated supply vdll for pi and line
* ======================================================================

.subckt vreg vdd vss vdll nbias

* ----------------------------------------------------------------------
* Pass device
* ----------------------------------------------------------------------

* Wide enough to stay near weak inversion at the line's load current, where
* its gm is several times its gds at a 70 mV drop.
xmp_pass   vdll    gate    vdd     vdd    sg13_lv_pmos w=1000u l=0.13u ng=100 ad=190p as=193p pd=1038u ps=1059u

* ----------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------

* four nbias unit fingers, 120 uA at tt
xmn_tail   tail    nbias   vss     vss    sg13_lv_nmos w=8u l=0.5u ng=4 ad=1.52p as=2.12p pd=9.52u ps=14.12u
* wide for weak inversion, 1 um for output resistance
xmn_sense  mirror  sense   tail    vss    sg13_lv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* same as xmn_sense
xmn_ref    gate    ref     tail    vss    sg13_lv_nmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* wide, so the diode sits near the pass gate's source-gate voltage
xmp_mirror mirror  mirror  vdd     vdd    sg13_lv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u
* same as xmp_mirror
xmp_out    gate    mirror  vdd     vdd    sg13_lv_pmos w=40u l=1u ng=4 ad=7.6p as=10.6p pd=41.52u ps=62.12u

* The PMOS mirror load and the lag network both return to vdd, so the pass
* gate follows vdd ripple and only the pass device's gds lets ripple through.
* about 11 kohm, sets the amplifier's gain above the lag zero
xr_zero    gate    zero    vss    rppd   w=1u l=40u
* about 4 pF to vdd, lag zero near 3.5 MHz
xmp_zero   vdd     zero    vdd     vdd    sg13_lv_pmos w=180u l=5u ng=36 ad=34.2p as=35.7p pd=193.7u ps=204.3u

* ----------------------------------------------------------------------
* Reference, a filtered divider of vdd
* ----------------------------------------------------------------------

* The reference divides vdd by 57/97 and the sense divider vdll by 57/90,
* in equal rhigh segments, so the ratio alone puts vdll 7.2 % below the
* filtered vdd at every corner (82 mV at 1.14 V). The amplifier's systematic
* offset takes about 12 mV of that at ss, 8 mV at tt and 5 mV at ff.
* 40 segments
xr_ref_top vdd     divided vss    rhigh  w=0.5u l=5u b=39
* 57 segments
xr_ref_bot divided vss     vss    rhigh  w=0.5u l=5u b=56

* Two RC sections near 70 kHz each keep 1 MHz ripple off the reference and
* settle faster from power-up than one section with the same rejection.
* The capacitors are MIM, because a MOS capacitor here would leak enough
* gate current at ff to pull the reference down by 45 mV.
xc_div0    divided vss     cap_cmim w=46u l=46u
xc_div1    divided vss     cap_cmim w=46u l=46u
* 21 segments, about 350 kohm like the divider's source resistance
xr_filter  divided ref     vss    rhigh  w=0.5u l=5u b=20
xc_ref0    ref     vss     cap_cmim w=46u l=46u
xc_ref1    ref     vss     cap_cmim w=46u l=46u

* ----------------------------------------------------------------------
* Sense divider
* ----------------------------------------------------------------------

* 33 segments
xr_sense_top vdll  sense   vss    rhigh  w=0.5u l=5u b=32
* 57 segments
xr_sense_bot sense vss     vss    rhigh  w=0.5u l=5u b=56
* 2 pF across the top resistor, so above 200 kHz the sense node takes 0.85
* of vdll instead of 0.63, which adds loop gain and phase where it is needed
xc_sense_top vdll  sense   cap_cmim w=36.5u l=36.5u
* fixes the high-frequency divider ratio against the input pair's gate
xc_sense_bot sense vss     cap_cmim w=11.5u l=11.5u

* ----------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------

* Four NMOS capacitors of 100 pF each at tt at the vdll level (95 pF at
* ss, 106 pF at ff), 400 pF on vdll from 32,000 um2 of thin oxide. At
* 10 MHz and ss the loop sets the ripple ratio, 0.11 with all four and
* 0.12 with two, against 0.25. The second pair halves the ratio at
* 100 MHz (0.020 against 0.038) and cuts the dip when CK starts from 21
* to 16 mV.
xmn_dec0   vss     vdll    vss     vss    sg13_lv_nmos w=2000u l=4u ng=400 ad=380p as=381.5p pd=2152u ps=2163u
xmn_dec1   vss     vdll    vss     vss    sg13_lv_nmos w=2000u l=4u ng=400 ad=380p as=381.5p pd=2152u ps=2163u
xmn_dec2   vss     vdll    vss     vss    sg13_lv_nmos w=2000u l=4u ng=400 ad=380p as=381.5p pd=2152u ps=2163u
xmn_dec3   vss     vdll    vss     vss    sg13_lv_nmos w=2000u l=4u ng=400 ad=380p as=381.5p pd=2152u ps=2163u

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------

cw_gate    gate    vss     10f
cw_sense   sense   vss     3f
cw_ref     ref     vss     3f
cw_vdll    vdll    vss     100f

.ends vreg
