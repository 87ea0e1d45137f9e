.subckt ledrx_pd vdd vss en pd pdb fast fastb g vcas

* ENABLE BUFFER
xpd_n pd en vss vss sg13_lv_nmos w=2u l=0.13u ng=1          ; pd edge under 100 ps into about 65 fF
xpd_p pd en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2          ; twice the NMOS for hole mobility
xpdb_n pdb pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1        ; pdb carries the same load as pd
xpdb_p pdb pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* ONE-SHOT TIMER
xtimer_r pdb ramp vss rppd w=0.5u l=247u b=0                 ; about 128 kOhm, so RC is 64 ns and Tp about 43 ns at tt
xtimer_c ramp vss cap_cmim w=18.3u l=18.3u                   ; 0.5 pF, large against the few fF of MOS load on ramp
xreset ramp pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; empties ramp in a few ns so a short power-down rearms the timer
xsense_n window ramp vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1  ; long L keeps the threshold near half vdd at every corner
xsense_p window ramp vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1

* PULSE GATE
xgate_na pulseb pdb middle vss sg13_lv_nmos w=1u l=0.13u ng=1  ; drives only the two drivers below
xgate_nb middle window vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xgate_pa pulseb pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgate_pb pulseb window vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* FAST DRIVERS
xfast_n fast pulseb vss vss sg13_lv_nmos w=2u l=0.13u ng=1     ; edges near 150 ps into 200 fF
xfast_p fast pulseb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xpulse_n pulse pulseb vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; half size, drives only the fastb driver
xpulse_p pulse pulseb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xfastb_n fastb pulse vss vss sg13_lv_nmos w=2u l=0.13u ng=1    ; matches the fast driver
xfastb_p fastb pulse vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* CLAMPS AND VCAS SWITCH
xclamp_g g pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1           ; holds g against leakage only, about 1 fF of junction at g
xvcas_on vcas pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2        ; charges Ccas to vdd in about 1 ns
xvcas_off vcas pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; empties Ccas in a few ns after en falls

.ends ledrx_pd
