* 2:1 VSWR load on each 50 ohm half, reflection phase load_phase_deg at fc
* Each half gets Z = 50 (1 + Gamma)/(1 - Gamma) with |Gamma| = 1/3, built from a real resistor to
* ground and, at rfout, a series inductor where X is positive or a series capacitor where it is
* negative. Output power is what the two resistors take.
.param load_gamma = {1/3}
.param load_angle = {load_phase_deg*3.141592653589793/180}
.param load_den = {1 - 2*load_gamma*cos(load_angle) + load_gamma**2}
.param load_r = {50*(1 - load_gamma**2)/load_den}
.param load_x = {100*load_gamma*sin(load_angle)/load_den}
.param load_omega = {2*3.141592653589793*fc}

.if (load_x > 1e-6)
lload_p rfout_p load_p {load_x/load_omega}
lload_n rfout_n load_n {load_x/load_omega}
.elseif (load_x < -1e-6)
cload_p rfout_p load_p {-1/(load_omega*load_x)}
cload_n rfout_n load_n {-1/(load_omega*load_x)}
.else
vload_p rfout_p load_p 0
vload_n rfout_n load_n 0
.endif
rload_p load_p 0 {load_r}
rload_n load_n 0 {load_r}

* DC path for the output pins
* The secondary's series capacitors and a series-C load leave rfout floating at DC, which stops the
* operating point at ff_cold. 10 Mohm moves the load by about 1e-5.
rdc_p rfout_p 0 10meg
rdc_n rfout_n 0 10meg
