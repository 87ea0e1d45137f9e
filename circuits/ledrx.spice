.include ledrx_ic.spice

.subckt ledrx vdd vss en rfin rfout
xic vdd vss en rfin s rfout ledrx_ic

* LUMPED COILS
* Q = 10 at 2.44 GHz, as series resistance, because the kit has no inductor model.
ls s ls_loss 1.672n
rls ls_loss vss 2.56
ld rfout ld_loss 3n
rld ld_loss vdd 4.6
.ends ledrx
