* rivertune frequency model, written by rivertune.params (make model) from the model bench at slow_cold, build/model/slow_cold, commit eaf60f0; error_pct 0.650, error_bias_pct 0.717
.model rivertune_fit rivertune_model
+ l1=5.83e-11
+ l2=3.95e-11
+ f_sr=3.93108739e+10
+ c0_low=2.147397641e-13
+ c_lsb_low=1.710414045e-14
+ c_step_low=5.448631095e-14
+ v_mid_low=0.5178867729
+ v_width_low=0.1369847494
+ c0_high=2.167746094e-13
+ c_lsb_high=2.166745178e-14
+ c_step_high=7.313854493e-14
+ v_mid_high=0.5129089268
+ v_width_high=0.2189897469
+ c0_vcc_low=0
+ c0_temp_low=0
+ c0_vcc_high=0
+ c0_temp_high=0
+ vcc_nom=1.08
+ temp_nom=-20
+ bias_trim_low=3
+ bias_down_low=0.01054842968
+ bias_up_low=0.002467684662
+ bias_trim_high=6
+ bias_down_high=0.004553925995
+ bias_up_high=-0.0008639010572
