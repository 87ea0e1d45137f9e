.subckt ledrx_pd vdd vss en pd pdb fast fastb g vcas

* EN INVERTER
xenb_n enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1         ; drives the filter and the timer reset
xenb_p enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* EN FILTER
* late follows a rising en at once and falls only through xfilter_r, so pd asserts once en has
* been low for about 5 ns and a shorter drop leaves the macro on.
xlate_p late enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2       ; fills the filter capacitor fast, so pd falls within 0.4 ns of en
xlate_n tail enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; a few hundred ohm, small against xfilter_r
xfilter_r late tail vss rppd w=0.5u l=48u b=0                 ; about 25 kOhm, so T_f is about 5 ns at tt
xfilter_c late vss cap_cmim w=11.55u l=11.55u                 ; 0.2 pF

* ENABLE BUFFER
xpd_n pd late vss vss sg13_lv_nmos w=4u l=0.13u ng=2          ; pd edge near 100 ps into the clamp's gate and 65 fF
xpd_p pd late vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2          ; rises behind the filter's slow ramp, so needs no more width
xpdb_n pdb pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1          ; pdb carries the same load as pd
xpdb_p pdb pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* ONE-SHOT TIMER
xtimer_r pdb ramp vss rppd w=0.5u l=247u b=0                 ; about 128 kOhm, so RC is 64 ns and Tp about 43 ns at tt
xtimer_c ramp vss cap_cmim w=18.3u l=18.3u                   ; 0.5 pF, large against the few fF of MOS load on ramp
* The reset takes enb ahead of the filter, so the timer is empty before pd can assert.
xreset ramp enb vss vss sg13_lv_nmos w=4u l=0.13u ng=2        ; empties ramp to a few mV within 2 ns at every corner
xsense_n window ramp vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1  ; long L keeps the threshold near half vdd at every corner
xsense_p window ramp vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1

* PULSE GATE
* The pulse is gated by en rather than pdb, so the emptied timer gives no pulse while en is low.
xgate_na pulseb en middle vss sg13_lv_nmos w=1u l=0.13u ng=1   ; drives only the two drivers below
xgate_nb middle window vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xgate_pa pulseb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xgate_pb pulseb window vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* FAST DRIVERS
xfast_n fast pulseb vss vss sg13_lv_nmos w=2u l=0.13u ng=1     ; edges near 150 ps into 200 fF
xfast_p fast pulseb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xpulse_n pulse pulseb vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; half size, drives only the fastb driver
xpulse_p pulse pulseb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xfastb_n fastb pulse vss vss sg13_lv_nmos w=2u l=0.13u ng=1    ; matches the fast driver
xfastb_p fastb pulse vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* CLAMPS AND VCAS SWITCH
* g is on the drain that the clamp's two fingers share, which keeps its junction at g near 5 fF.
xclamp_g g pd vss vss sg13_lv_nmos w=8u l=0.13u ng=2           ; keeps g within 0.17 V of vss under a -5 dBm tone at ff_hot
xvcas_on vcas pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2        ; charges Ccas to vdd in about 1 ns
xvcas_off vcas pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1       ; empties Ccas in a few ns after en falls

.ends ledrx_pd
