.subckt ledrx_replica vdd vss irep icas fast fastb g vcas vcasb

* REPLICA STACK
* The irep pin is the replica gate node (vrep), so the stack is a cascoded diode.
xm1r xr irep vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1    ; one M1 unit, 1/32 of M1
xm2r irep vcas xr vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1   ; one M2 unit, on vcas so xr sees M1's drain voltage

* BOOST FINGERS
* The boost cascode gates are switched rather than the M1b gates, so no switch charge lands on vrep or g.
* They take the generator node icas, which is up within a few ns while Ccas is still charging,
* and equals vcas at DC because vcasb carries no DC current.
xm1b xb irep vss vss sg13_lv_nmos w=36u l=0.13u ng=18 rfmode=1  ; nine M1 units
xm2b irep vcb xb vss sg13_lv_nmos w=36u l=0.13u ng=18 rfmode=1  ; nine M2 units
xpcb icas fastb vcb vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; drives only the boost cascode gates
xncb vcb fastb vss vss sg13_lv_nmos w=4u l=0.13u ng=2           ; cuts the boost legs within the fall of fast

* GATE FEED
xcdec irep vss cap_cmim w=18.2u l=18.2u                         ; 0.5 pF
xrb irep g vss rppd w=0.5u l=78.6u b=0                          ; 40 kOhm, 1.6 ohm series at 2.44 GHz
* The PMOS carries the gate at ss_cold, where the NMOS is nearly off at 0.75 V.
* g is on the drain, the inner diffusions, to keep its junction small.
xtgp g fastb irep vdd sg13_lv_pmos w=16u l=0.13u ng=4           ; 0.55 kOhm at ss_cold, so g follows vrep within 2 ns
xtgn g fast irep vss sg13_lv_nmos w=8u l=0.13u ng=4             ; takes over at ff, where vrep is low

* VCAS GENERATOR
* A diode at the density of M1 on an rppd source resistor, so vcasb follows vrep with an offset of
* its body effect plus icas times the resistor. The offset is about 0.2 V rather than 0.35 V,
* because at ss_cold vrep is 0.75 V and vcasb must stay 0.1 V below a 1.08 V supply.
xpg icas vss dg vdd sg13_lv_pmos w=4u l=0.13u ng=2              ; always on, twin of the boost switch
xmg dg dg sg vss sg13_lv_nmos w=0.8u l=0.13u ng=1               ; 31 uA/um at 25 uA, like M1
xrg sg vss vss rppd w=1u l=26u b=0                              ; 6.8 kOhm, sets the offset
xpgb icas fastb dgb vdd sg13_lv_pmos w=36u l=0.13u ng=18        ; nine twins of xpg
xmgb dgb dg sgb vss sg13_lv_nmos w=7.2u l=0.13u ng=9            ; nine twins of xmg
xrgb sgb vss vss rppd w=9u l=26u b=0                            ; nine twins of xrg
xrc icas vcasb vss rppd w=4u l=7.7u b=0                         ; 500 ohm, lets icas lead the charge of Ccas

.ends ledrx_replica
