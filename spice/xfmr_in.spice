* xfmr_in: input transformer, about 1.3:1 down to the driver's 80 ohm input load, lumped, Q of 12 at 28 GHz
.subckt xfmr_in p1p p1n p2p p2n ct vss
.param l1=270p l2h=50p k=0.75 kh=0.6 q=12 w0=1.759e11 ct1=85f ct2=16f

* primary
l_1 p1p a1 {l1}
r_1 a1 p1n {w0*l1/q}

* secondary halves, centre tap to the driver bias
l_2a p2p a2 {l2h}
r_2a a2 c2 {w0*l2h/q}
l_2b c2 b2 {l2h}
r_2b b2 p2n {w0*l2h/q}
r_ct c2 ct 2

k_12a l_1 l_2a {k}
k_12b l_1 l_2b {k}
k_2ab l_2a l_2b {kh}

* winding and interwinding capacitance
c_w1p p1p s1 4f
c_w1n p1n s1 4f
c_w2p p2p s1 4f
c_w2n p2n s1 4f
c_iwp p1p p2p 3f
c_iwn p1n p2n 3f

* substrate under the coil
r_sub s1 vss 50
c_sub s1 vss 200f

* tuning
xc_t1 p1p p1n cap_cmim w={sqrt(ct1/1.5e-15)*1e-6} l={sqrt(ct1/1.5e-15)*1e-6}
xc_t2 p2p p2n cap_cmim w={sqrt(ct2/1.5e-15)*1e-6} l={sqrt(ct2/1.5e-15)*1e-6}
.ends xfmr_in
