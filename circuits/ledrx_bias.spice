.subckt ledrx_bias vdd vss pdb fast irep

* BETA MULTIPLIER
xmn1 vbn vbn foot vss sg13_lv_nmos w=6u l=0.5u ng=2       ; moderate inversion at 25 uA, unit finger 3 um
xmn2 n2 vbn nr vss sg13_lv_nmos w=24u l=0.5u ng=8         ; K = 4, so gm of xmn1 is about 1/R
xr1 nr foot vss rppd w=1u l=9.7u b=0                      ; about 2.5 kOhm, trimmed for irep = 125 uA at tt
xmc2 vbp vcn n2 vss sg13_lv_nmos w=24u l=0.13u ng=8       ; cascode, same density as xmn2
xmp1 vbp vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4       ; wide so vbp leaves xmc2 room at ss_hot with bcs passives
xmp2 vbn vbp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4       ; matched to xmp1

* The NMOS output conductance here is high even at long L (about 6% per 0.1 V at
* L = 0.5 um), so xmn2 and the copies are cascoded to hold their drains near vbn
* as vdd moves. Without it irep went from 111 to 148 uA over 1.08 to 1.32 V at tt.

* CASCODE BIAS
xmpc vcn vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2        ; half the reference current
xmnc2 vcn vcn nc vss sg13_lv_nmos w=0.58u l=0.13u ng=1    ; W sets vcn, which trades xmn2 against xmpc and xmc2
xmnc1 nc vcn foot vss sg13_lv_nmos w=0.58u l=0.13u ng=1   ; triode, gate on vcn, same size as xmnc2

* xmnc1 and xmnc2 act as one diode of L = 0.26 um with the threshold of the L = 0.13 um
* cascodes, so the cascode sources n2 and n3 sit a difference of overdrives above the foot.
* The former diode stack (a long L = 0.5 um device under a short one) put them a whole long
* threshold up and left xmpc 25 mV at ss_cold and xmn2 13 mV at ff_hot. The tightest case is
* ss at 85 C and 1.08 V, where xmn2 keeps 64 mV (wcs passives) and xmpc 60 mV (bcs passives).

* START-UP
xmsu_pu sense vss vdd vdd sg13_lv_pmos w=0.15u l=8u ng=1  ; weak pull-up, about 1 uA while running
xmsu_det sense vbn foot vss sg13_lv_nmos w=3u l=0.5u ng=1 ; trips early to limit the vbn overshoot
xmsu_inj vbp sense inj vss sg13_lv_nmos w=2u l=0.5u ng=1  ; pulls vbp down while sense is high
xmsu_en inj pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; opens the injection path in power-down, small so the pdb edge pulls inj only 40 mV below vss

* In power-down the detector sees zero current and sense sits at vdd, so xmsu_en
* must cut the injection path. Otherwise it would pull against xmpd_vbp.

* POWER-DOWN
xmpd_vbp vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpd_vbn vbn pdh vss vss sg13_lv_nmos w=4u l=0.13u ng=2      ; on pdh, which falls after pdb rises, so vbn is held while the foot is let go
xmpd_vpr vpr pdb headr vdd sg13_lv_pmos w=2u l=0.13u ng=1      ; to headr, not vdd, so the open head cannot be lifted
xmpd_rb rb pdb headr vdd sg13_lv_pmos w=4u l=0.13u ng=2        ; holds the boost drain, which vpr's rise would couple above vdd
xmpd_foot foot pdb vss vss sg13_lv_nmos w=20u l=0.13u ng=4      ; about 7 mV at tt
xmpd_headr headr pdh vdd vdd sg13_lv_pmos w=200u l=0.2u ng=20   ; about 20 mV while boosted
xpdh_n pdh pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1           ; own driver for the 0.5 pF head gate
xpdh_p pdh pdb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2

* The foot and head switches stack with the mirror devices in power-down. The
* L = 0.5 um NMOS leak about 25 nA/um at ff_hot, so pulling the gate lines
* alone left 0.84 uA.

* IREP MIRROR
xmn3 n3 vbn foot vss sg13_lv_nmos w=30u l=0.5u ng=10      ; 125 uA, sets how fast vpr recovers when the boost switches
xmc3 vpr vcn n3 vss sg13_lv_nmos w=60u l=0.13u ng=20     ; half the density of the other cascodes, lifts n3 towards vbn
xmp3 vpr vpr headr vdd sg13_lv_pmos w=30u l=0.3u ng=6     ; L = 0.3 um trades line capacitance against vdd rejection
xmp4 irep vpr headr vdd sg13_lv_pmos w=30u l=0.3u ng=6    ; 1 to 1 with xmp3
xmp5 rb vpr headr vdd sg13_lv_pmos w=270u l=0.3u ng=54    ; boost, nine times xmp4
xsw_r irep fastb rb vdd sg13_lv_pmos w=90u l=0.2u ng=18   ; L = 0.2 um for leakage, source only 0.7 V above vss

* BOOST CONTROL
xmfb_p fastb fast vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1  ; switch gates settle in about 0.1 ns
xmfb_n fastb fast vss vss sg13_lv_nmos w=2u l=0.13u ng=1

.ends
