* rivertune frequency model, written by rivertune.params (make model) from the model bench at tt with temp=-20, build/model/tt_m20c, commit b96d7f7; error_pct 0.710, error_bias_pct 1.875
.model rivertune_fit rivertune_model
+ l1=5.83e-11
+ l2=3.95e-11
+ f_sr=4.620101416e+10
+ c0_low=2.392660869e-13
+ c_lsb_low=1.383577631e-14
+ c_step_low=6.091673938e-14
+ v_mid_low=0.4789093679
+ v_width_low=0.1799737227
+ c0_high=1.937982469e-13
+ c_lsb_high=1.685442671e-14
+ c_step_high=8.041379069e-14
+ v_mid_high=0.4569171287
+ v_width_high=0.2398230894
+ c0_vcc_low=0
+ c0_temp_low=0
+ c0_vcc_high=0
+ c0_temp_high=0
+ vcc_nom=1.2
+ temp_nom=-20
+ bias_trim_low=2
+ bias_down_low=0.00930275631
+ bias_up_low=0.001787614879
+ bias_trim_high=3
+ bias_down_high=0.00932718883
+ bias_up_high=-0.00161145902
