.subckt ledrx_core vdd vss rfin g s d vcas x pd

* DC BLOCK AND GATE NETWORK
xcb g rfin cap_cmim w=44.7u l=44.7u                     ; 3 pF, 22 ohm at f0 absorbed into Lg, bottom plate on rfin to keep its substrate capacitance off g
xcex g s cap_cmim w=4.4u l=4.4u                         ; 29 fF, centres S11 between the extracted and heavy views (see doc/failures.md)

* INPUT DEVICE M1
* 32 units of 2 x 2 um fingers at about 31 uA/um (VGS near 0.66 V, gm 35 mS at 4 mA).
* Separate instances rather than one wide device, because each rfmode=1 unit carries its
* own gate resistance (about 89 ohm) and 32 of them in parallel give 2.8 ohm.
xm1_01 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_02 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_03 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_04 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_05 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_06 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_07 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_08 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_09 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_10 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_11 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_12 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_13 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_14 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_15 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_16 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_17 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_18 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_19 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_20 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_21 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_22 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_23 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_24 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_25 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_26 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_27 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_28 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_29 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_30 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_31 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm1_32 x g s vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1

* CASCODE M2
* Same unit and count as M1, so gm2 is close to gm1 and the Miller factor at g stays near 1.8.
xm2_01 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_02 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_03 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_04 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_05 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_06 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_07 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_08 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_09 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_10 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_11 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_12 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_13 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_14 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_15 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_16 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_17 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_18 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_19 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_20 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_21 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_22 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_23 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_24 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_25 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_26 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_27 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_28 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_29 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_30 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_31 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xm2_32 d vcas x vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1

* CASCODE NODE HOLD
* Holds x at vss in power-down. Without it the falling gates couple x to -0.2 V and M2 sees
* more than vdd from drain to source for microseconds. x is a 30 ohm node, so its 1 fF is harmless.
xhold_x x pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* CASCODE GATE BYPASS
xccas vcas vss cap_cmim w=36.5u l=36.5u                 ; 2 pF, AC ground of vcas

* DRAIN TANK
xcd d vdd cap_cmim w=27.6u l=27.6u                      ; 1.15 pF, make size gave 1.24 pF, trimmed to put the ac peak at 2.43 GHz
xrdq d vdd vss rppd w=2u l=0.9u                         ; 150 ohm de-Q, tank 113 ohm with the coil's loss
.ends ledrx_core
