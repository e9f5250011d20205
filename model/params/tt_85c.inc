* rivertune frequency model, written by rivertune.params (make model) from the model bench at tt with temp=85, build/model/tt_85c, commit 95f2225; error_pct 0.394, error_bias_pct 0.589
.model rivertune_fit rivertune_model
+ l1=5.83e-11
+ l2=3.95e-11
+ f_sr=4.297295843e+10
+ c0_low=2.365573585e-13
+ c_lsb_low=1.388337846e-14
+ c_step_low=6.668714104e-14
+ v_mid_low=0.2906018993
+ v_width_low=0.2765322069
+ c0_high=1.938395797e-13
+ c_lsb_high=1.74153483e-14
+ c_step_high=1.048618191e-13
+ v_mid_high=0.2127613056
+ v_width_high=0.3508189264
+ c0_vcc_low=0
+ c0_temp_low=0
+ c0_vcc_high=0
+ c0_temp_high=0
+ vcc_nom=1.2
+ temp_nom=85
+ bias_trim_low=2
+ bias_down_low=0.005522523156
+ bias_up_low=0.002150733335
+ bias_trim_high=3
+ bias_down_high=0.007084842217
+ bias_up_high=0.003201289424
+ bank_step_low=0.001247930762
+ bank_step_high=0.002822464302
