.subckt ledrx_replica vdd vss irep fast fastb g vcas pd

* REPLICA STACK
* The irep pin is the replica gate node (vrep), so the stack is a cascoded diode.
xm1r xr irep vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1    ; one M1 unit, 1/32 of M1
xm2r irep vcas xr vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1   ; one M2 unit, on vcas so xr sees M1's drain voltage
xhold_xr xr pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1           ; twin of the core's hold on x, same junction at both drains

* BOOST FINGERS
* The boost cascode gates are switched rather than the M1b gates, so no switch charge lands on vrep or g.
xm1b xb irep vss vss sg13_lv_nmos w=36u l=0.13u ng=18 rfmode=1  ; nine M1 units
xm2b irep vcb xb vss sg13_lv_nmos w=36u l=0.13u ng=18 rfmode=1  ; nine M2 units
xpcb vcas fastb vcb vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; drives only the boost cascode gates
xncb vcb fastb vss vss sg13_lv_nmos w=4u l=0.13u ng=2           ; cuts the boost legs within the fall of fast
xnxb xb fastb vss vss sg13_lv_nmos w=1u l=0.13u ng=1            ; holds the idle boost node, which vrep's fall would pull below vss

* GATE FEED
xcdec irep vss cap_cmim w=18.2u l=18.2u                         ; 0.5 pF
xrb irep g vss rppd w=0.5u l=78.6u b=0                          ; 40 kOhm, 1.6 ohm series at 2.44 GHz
* The PMOS carries the gate at ss_cold, where the NMOS is nearly off at 0.75 V.
* g is on the drain, the inner diffusions, to keep its junction small.
xtgp g fastb irep vdd sg13_lv_pmos w=16u l=0.13u ng=4           ; 0.55 kOhm at ss_cold, so g follows vrep within 2 ns
xtgn g fast irep vss sg13_lv_nmos w=8u l=0.13u ng=4             ; takes over at ff, where vrep is low

.ends ledrx_replica
