* rivertune frequency model, written by rivertune.params (make model) from the model bench at tt with temp=85, build/model/tt_85c, commit b96d7f7; error_pct 0.800, error_bias_pct 1.176
.model rivertune_fit rivertune_model
+ l1=5.83e-11
+ l2=3.95e-11
+ f_sr=3.938136905e+10
+ c0_low=2.041792262e-13
+ c_lsb_low=1.457537778e-14
+ c_step_low=6.743548159e-14
+ v_mid_low=0.4248255469
+ v_width_low=0.243874156
+ c0_high=1.806008083e-13
+ c_lsb_high=1.740465337e-14
+ c_step_high=1.034261875e-13
+ v_mid_high=0.3422267035
+ v_width_high=0.351397376
+ c0_vcc_low=0
+ c0_temp_low=0
+ c0_vcc_high=0
+ c0_temp_high=0
+ vcc_nom=1.2
+ temp_nom=85
+ bias_trim_low=2
+ bias_down_low=0.00930275631
+ bias_up_low=0.001787614879
+ bias_trim_high=3
+ bias_down_high=0.00932718883
+ bias_up_high=-0.00161145902
