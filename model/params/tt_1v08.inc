* rivertune frequency model, written by rivertune.params (make model) from the model bench at tt with vdd=1.08, build/model/tt_1v08, commit eaf60f0; error_pct 0.625, error_bias_pct 2.045
.model rivertune_fit rivertune_model
+ l1=5.83e-11
+ l2=3.95e-11
+ f_sr=4.12997523e+10
+ c0_low=2.210633334e-13
+ c_lsb_low=1.455501052e-14
+ c_step_low=5.661494123e-14
+ v_mid_low=0.4574631912
+ v_width_low=0.1700389358
+ c0_high=2.045565293e-13
+ c_lsb_high=1.830802852e-14
+ c_step_high=7.501805995e-14
+ v_mid_high=0.4401951276
+ v_width_high=0.2269145114
+ c0_vcc_low=0
+ c0_temp_low=0
+ c0_vcc_high=0
+ c0_temp_high=0
+ vcc_nom=1.08
+ temp_nom=27
+ bias_trim_low=2
+ bias_down_low=0.00930275631
+ bias_up_low=0.001787614879
+ bias_trim_high=3
+ bias_down_high=0.00932718883
+ bias_up_high=-0.00161145902
