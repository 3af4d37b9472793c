* boltburst-pa top level
.subckt pa_top rfin_p rfin_n rfout_p rfout_n iref cas_en cas_pre main_en main_pre vdd vddl vss loop_out loop_in

* signal path
xin rfin_p rfin_n drv_inp drv_inn vb_drv vss xfmr_in
xdrv drv_inp drv_inn drv_outp drv_outn vcas_drv vdd vss pa_driver
xmid drv_outp drv_outn pa_inp pa_inn vdd vb_pa vss xfmr_mid
xpa pa_inp pa_inn pa_outp pa_outn vcas_pa vdd vss pa_stage
xout lead_out_p lead_out_n vdd rfout_p rfout_n vss xfmr_out

* leads from the stage's collector ports to the primary's terminals
* Extraction gives no inductance, so the leads come from the drawn geometry with partial self and
* mutual inductances (layout/return_inductance.py). Decks that scale the estimate alter l_lead_p,
* l_lead_n and xout.l_ret by name.
l_lead_p pa_outp lead_p 4.2p
l_lead_n pa_outn lead_n 4.2p
k_lead l_lead_p l_lead_n 0.13
r_lead_p lead_p lead_out_p 1.1 $ the via stack's DC resistance
r_lead_n lead_n lead_out_n 1.1

* bias
* The mirror's helper loop leaves through loop_out and returns through loop_in. Every bench ties the
* two ports together with a wire, except the loop-gain bench, which breaks the loop there.
xbias iref vb_drv vb_pa main_en main_pre vdd vddl vss loop_out loop_in bias_mirror
xcas vcas_drv vcas_pa cas_en cas_pre vdd vddl vss cas_divider

* bias and control routing, about 150 um each
xcw_vb_drv vb_drv vss cparasitic c=15f
xcw_vb_pa vb_pa vss cparasitic c=15f
xcw_vcas_drv vcas_drv vss cparasitic c=15f
xcw_vcas_pa vcas_pa vss cparasitic c=15f
xcw_cas_en cas_en vss cparasitic c=10f
xcw_cas_pre cas_pre vss cparasitic c=10f
xcw_main_en main_en vss cparasitic c=10f
xcw_main_pre main_pre vss cparasitic c=10f
.ends pa_top
