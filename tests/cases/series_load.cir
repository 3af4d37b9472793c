Plain series load Ropt + jX at each collector, no centre tap
* 300 ohm in series with 1.4767 nH to ground on each side, so that
* X = 0.866 Ropt at 28 GHz. The family asks for G1 = Gopt at every xi,
* and this load gives 0.57 Gopt there while its B1/G1 reads xi = 1.

iinj_p 0 cp dc 0 ac 1
iinj_n 0 cn dc 0 ac 1 180

rp cp mp 300
lp mp 0 1.4767n
rn cn mn 300
ln mn 0 1.4767n

.control
set wr_singlescale
set wr_vecnames
ac lin 81 20e9 100e9
set dmplot = $curplot
let vp_dm = v(cp)
let vn_dm = v(cn)
alter iinj_n acphase = 0
ac lin 81 20e9 100e9
let vp_cm = v(cp)
let vn_cm = v(cn)
let vp_dm = {$dmplot}.vp_dm
let vn_dm = {$dmplot}.vn_dm
wrdata series_load_ac.txt vp_dm vn_dm vp_cm vn_cm
.endc
.end
