* The cells of bench large
* pa_stage, extracted by Magic
.subckt pa_stage inp inn outp outn vcas vdd vss
.ends
* xfmr_in
.subckt xfmr_in p1p p1n p2p p2n ct vss
.ends
