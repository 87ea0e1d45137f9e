.include ledrx_bias.spice
.include ledrx_replica.spice
.include ledrx_core.spice
.include ledrx_pd.spice

.subckt ledrx_ic vdd vss en rfin s d

* BLOCKS
xbias vdd vss pdb fast vrep ledrx_bias
xreplica vdd vss vrep fast fastb g vcas pd ledrx_replica
xcore vdd vss rfin g s d vcas x pd ledrx_core
xpd vdd vss en pd pdb fast fastb g vcas ledrx_pd

.ends ledrx_ic
