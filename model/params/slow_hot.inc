* rivertune frequency model, written by rivertune.params (make model) from the model bench at slow_hot, build/model/slow_hot, commit dfb9c9c-dirty; error_pct 0.532, error_bias_pct 2.904
.model rivertune_fit rivertune_model
+ l1=5.83e-11
+ l2=3.95e-11
+ f_sr=3.715016664e+10
+ c0_low=2.12727621e-13
+ c_lsb_low=1.693953327e-14
+ c_step_low=6.089484633e-14
+ v_mid_low=0.3724723055
+ v_width_low=0.2358113857
+ c0_high=2.375385039e-13
+ c_lsb_high=2.189747202e-14
+ c_step_high=8.919922042e-14
+ v_mid_high=0.3466644055
+ v_width_high=0.3027052338
+ c0_vcc_low=0
+ c0_temp_low=0
+ c0_vcc_high=0
+ c0_temp_high=0
+ vcc_nom=1.08
+ temp_nom=85
+ bias_trim_low=3
+ bias_down_low=0.005339478043
+ bias_up_low=0.003967631924
+ bias_trim_high=7
+ bias_down_high=0.003392190723
+ bias_up_high=0
+ bank_step_low=0.001153374295
+ bank_step_high=0.004459934875
