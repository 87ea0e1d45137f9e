* GATE COIL AND PAD
* Off-chip Lg at Q = 30 from the source plane src to the pin, and an estimated 100 fF pad.
.subckt ledrx_gate_coil src rfin vss
lg src lg_loss 9.55n
rlg lg_loss rfin 4.88
cpad rfin vss 100f
.ends ledrx_gate_coil

* MIXER INPUT
* The next stage: a common-source transconductor gate behind its own coupling capacitor.
.subckt ledrx_mixer rfout mg vmix vss
xcc rfout mg cap_cmim w=25.8u l=25.8u                   ; 1 pF
xrbias mg mbias vss rppd w=0.5u l=39u                   ; 20 kOhm
vbias mbias vss dc 0.45
xmix vmix mg vss vss sg13_lv_nmos w=40u l=0.13u ng=8
.ends ledrx_mixer

* ENABLE DRIVER
.subckt ledrx_enable_driver enin en vdig vss
xbuf en enin vdig vss sg13g2_buf_1
.ends ledrx_enable_driver
