* xfmr_out: double-tuned output transformer, lumped, Q of 12 at 28 GHz
* Primary 1.24 nH differential with a centre tap to vdd, secondary 560 pH series-tuned into
* the 100 ohm load, about 1.5:1. The whole windings couple at 0.79.
.subckt xfmr_out p1p p1n ct p2p p2n vss

* primary halves
* The two halves couple tightly (a two-turn primary), so the common mode sees only the
* leakage between them and the centre-tap path.
l_1a p1p a1 345p
r_1a a1 c1 5.06
l_1b c1 b1 345p
r_1b b1 p1n 5.06

* centre-tap path
* With the collector capacitance it puts the common-mode parallel resonance above 60 GHz, over
* every 2f0, so the second harmonic sees an inductive load across the band. 32 pH keeps it there
* at twice the lead and loop estimate. 40 pH lifted V2 at 28 GHz, but turned the AC route's xi
* from Y2 at 30 GHz positive at ss_cold with one and a half times the loop.
l_ct c1 d1 32p
r_ct d1 d2 0.47

* return through the stage's decoupling and ground grid
* The common-mode loop from the drawing (layout/return_inductance.py) less the leads' share, which
* pa_top carries. Extraction cannot see it; decks scale it by name.
l_ret d2 d3 6.6p
r_ret d3 ct 0.30

* secondary
l_2 n2a a2 560p
r_2 a2 n2b 8.21

k_1ab l_1a l_1b 0.80
k_a2 l_1a l_2 0.753
k_b2 l_1b l_2 0.753

* winding and interwinding capacitance, scaled from the first cut's coil by perimeter
c_w1p p1p s1 6.9f
c_w1n p1n s1 6.9f
c_w2p n2a s1 7.3f
c_w2n n2b s1 7.3f
c_iwp p1p n2a 5.5f
c_iwn p1n n2b 5.5f

* substrate under the coil
r_sub s1 vss 50
c_sub s1 vss 200f

* series tuning of the secondary
* The series branch is what turns the fundamental's susceptance around: against a
* shunt-tuned secondary it cancels part of the collector capacitance's rise across the band.
xc_2p n2a p2p cap_cmim w=11.7u l=11.7u $ about 208 fF each
xc_2n n2b p2n cap_cmim w=11.7u l=11.7u

* DC path for the floating secondary, about 9.8 kohm a side
xr_2p n2a vss vss rppd w=0.5u l=19u
xr_2n n2b vss vss rppd w=0.5u l=19u

* 3f0 branch across the primary, series resonant at 92 GHz
* Kept to 7.5 fF, because below resonance it adds to the collector's rise at f0.
l_d p1p e1 400p
r_d e1 e2 5.86
xc_d e2 p1n cap_cmim w=2.19u l=2.19u
.ends xfmr_out
