* run at tt
.param vdd=2.0
.param fc=28e9 pavs_dbm=2 tstep=1e-12 tstop=4e-9
.control
.endc
.param vdd=2.0
.end
