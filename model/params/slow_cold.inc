* rivertune frequency model, written by rivertune.params (make model) from the model bench at slow_cold, build/model/slow_cold, commit dfb9c9c; error_pct 0.463, error_bias_pct 0.350
.model rivertune_fit rivertune_model
+ l1=5.83e-11
+ l2=3.95e-11
+ f_sr=4.263405991e+10
+ c0_low=2.504111594e-13
+ c_lsb_low=1.622759668e-14
+ c_step_low=5.298437236e-14
+ v_mid_low=0.4436871924
+ v_width_low=0.1535946531
+ c0_high=2.3272372e-13
+ c_lsb_high=2.128423829e-14
+ c_step_high=7.515422607e-14
+ v_mid_high=0.4295704992
+ v_width_high=0.217515577
+ c0_vcc_low=0
+ c0_temp_low=0
+ c0_vcc_high=0
+ c0_temp_high=0
+ vcc_nom=1.08
+ temp_nom=-20
+ bias_trim_low=3
+ bias_down_low=0.005338566446
+ bias_up_low=0.003966926393
+ bias_trim_high=7
+ bias_down_high=0.003389389204
+ bias_up_high=0
+ bank_step_low=0.000783552001
+ bank_step_high=0.002480805405
