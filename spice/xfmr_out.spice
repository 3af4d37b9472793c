* xfmr_out: double-tuned output transformer, lumped, Q of 12 at 28 GHz
* Primary 0.61 nH differential with a centre tap to vdd, secondary 0.18 nH into the
* 100 ohm load, so about 1.8:1. The half-to-secondary coupling of 0.85 makes 0.92
* between the whole windings, the upper end of a stacked transformer.
.subckt xfmr_out p1p p1n ct p2p p2n vss

* primary halves
l_1a p1p a1 180p
r_1a a1 c1 2.64
l_1b c1 b1 180p
r_1b b1 p1n 2.64

* centre-tap path
* With the collector capacitance it sets the common-mode parallel resonance below 48 GHz,
* so the second harmonic sees a capacitive load across the band, as the fundamental's
* inductive side asks for.
l_ct c1 d1 170p
r_ct d1 d2 2.49

* return through the stage's decoupling and ground grid
* An estimate until the drawn stage gives its own. terminations_ac scales it by name.
l_ret d2 d3 10p
r_ret d3 ct 0.147

* secondary
l_2 p2p a2 180p
r_2 a2 p2n 2.64

k_1ab l_1a l_1b 0.70
k_a2 l_1a l_2 0.85
k_b2 l_1b l_2 0.85

* winding and interwinding capacitance
c_w1p p1p s1 5f
c_w1n p1n s1 5f
c_w2p p2p s1 4f
c_w2n p2n s1 4f
c_iwp p1p p2p 3f
c_iwn p1n p2n 3f

* substrate under the coil
r_sub s1 vss 50
c_sub s1 vss 200f

* 3f0 branch across the primary, series resonant at 92 GHz
l_d p1p e1 150p
r_d e1 e2 2.2
xc_d e2 p1n cap_cmim w=3.65u l=3.65u

* secondary tuning
xc_2 p2p p2n cap_cmim w=5.7u l=5.7u
.ends xfmr_out
