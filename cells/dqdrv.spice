* ======================================================================
* dqdrv.spice  four-stage tapered DQ driver for 1 pF
* ======================================================================

.subckt dqdrv in out vdd vss

* ----------------------------------------------------------------------
* Tapered inverters
* ----------------------------------------------------------------------
* The input swings to vdll, 60 to 80 mV below vdd. The first stage has a
* light PMOS so it switches near vdll/2, and DQ's rise and fall delays
* then agree from the line output's mid-level.
xmn1    n1     in     vss    vss  sg13_lv_nmos w=1.5u   l=0.13u  ng=1  ad=0.51p    as=0.51p    pd=3.68u    ps=3.68u    ; sized for the NAND2 of the line output
xmp1    n1     in     vdd    vdd  sg13_lv_pmos w=2.75u  l=0.13u  ng=1  ad=0.935p   as=0.935p   pd=6.18u    ps=6.18u    ; under twice the NMOS, see above
xmn2    n2     n1     vss    vss  sg13_lv_nmos w=5u     l=0.13u  ng=2  ad=0.95p    as=1.7p     pd=5.76u    ps=11.36u   ; taper of three
xmp2    n2     n1     vdd    vdd  sg13_lv_pmos w=10u    l=0.13u  ng=2  ad=1.9p     as=3.4p     pd=10.76u   ps=21.36u   ; twice the NMOS for balanced edges
xmn3    n3     n2     vss    vss  sg13_lv_nmos w=15u    l=0.13u  ng=4  ad=2.85p    as=3.975p   pd=16.52u   ps=24.62u   ; taper of three
xmp3    n3     n2     vdd    vdd  sg13_lv_pmos w=30u    l=0.13u  ng=8  ad=5.7p     as=6.825p   pd=33.04u   ps=41.14u   ; twice the NMOS for balanced edges
xmn4    out    n3     vss    vss  sg13_lv_nmos w=45u    l=0.13u  ng=10 ad=8.55p    as=9.9p     pd=48.8u    ps=58.4u    ; sets the 1 pF edge and delay
xmp4    out    n3     vdd    vdd  sg13_lv_pmos w=90u    l=0.13u  ng=20 ad=17.1p    as=18.45p   pd=97.6u    ps=107.2u   ; twice the NMOS for balanced edges

* ----------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------
cw_n1          n1     vss  1f     ; short local wire
cw_n2          n2     vss  2f     ; spans the third stage fingers
cw_n3          n3     vss  5f     ; spans the output stage fingers
cw_out         out    vss  10f    ; output stage to the pad route

.ends dqdrv
