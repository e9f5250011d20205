* rivertune frequency model, written by rivertune.params (make model) from the model bench at tt with temp=-20, build/model/tt_m20c, commit 95f2225; error_pct 0.365, error_bias_pct 1.261
.model rivertune_fit rivertune_model
+ l1=5.83e-11
+ l2=3.95e-11
+ f_sr=5.691092299e+10
+ c0_low=2.81099248e-13
+ c_lsb_low=1.331068762e-14
+ c_step_low=5.450308004e-14
+ v_mid_low=0.3887743147
+ v_width_low=0.1810453309
+ c0_high=2.162701317e-13
+ c_lsb_high=1.682693712e-14
+ c_step_high=7.175524248e-14
+ v_mid_high=0.3756917639
+ v_width_high=0.2145519355
+ c0_vcc_low=0
+ c0_temp_low=0
+ c0_vcc_high=0
+ c0_temp_high=0
+ vcc_nom=1.2
+ temp_nom=-20
+ bias_trim_low=2
+ bias_down_low=0.005521740046
+ bias_up_low=0.002150470817
+ bias_trim_high=3
+ bias_down_high=0.007081559452
+ bias_up_high=0.003199986532
+ bank_step_low=0.0009625752153
+ bank_step_high=0.001718389142
