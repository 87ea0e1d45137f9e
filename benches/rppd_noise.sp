rppd thermal noise against a plain resistor of the same value
.param vdd=1.2
.lib cornerRES.lib res_typ

* RESISTANCE
vbias a 0 dc 1
xdc a 0 0 rppd w=0.5u l=20u

* NOISE, EACH RESISTOR FROM A NODE TO GROUND
vpoly p 0 dc 0 ac 1
xpoly p np 0 rppd w=0.5u l=20u
cpoly np 0 1f
vplain q 0 dc 0 ac 1
rplain q nq 10k
cplain nq 0 1f

.control
set num_threads=1
op
let rppd_ohm = -1/i(vbias)
echo "rppd_ohm = $&rppd_ohm"
alter rplain = $&rppd_ohm
noise v(np) vpoly lin 1 1e6 1e6
let poly = onoise_spectrum
noise v(nq) vplain lin 1 1e6 1e6
let poly_nv = 1e9*noise1.poly
let plain_nv = 1e9*onoise_spectrum
let noise_ratio = (poly_nv/plain_nv)^2
echo "poly_nv = $&poly_nv"
echo "plain_nv = $&plain_nv"
echo "noise_ratio = $&noise_ratio"
.endc
.end
