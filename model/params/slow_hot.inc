* rivertune frequency model, written by rivertune.params (make model) from the model bench at slow_hot, build/model/slow_hot, commit eaf60f0; error_pct 1.206, error_bias_pct 3.529
.model rivertune_fit rivertune_model
+ l1=5.83e-11
+ l2=3.95e-11
+ f_sr=3.613580113e+10
+ c0_low=1.885640391e-13
+ c_lsb_low=1.786994185e-14
+ c_step_low=5.937040461e-14
+ v_mid_low=0.4700108122
+ v_width_low=0.2103248198
+ c0_high=2.209866389e-13
+ c_lsb_high=2.276243017e-14
+ c_step_high=8.584005286e-14
+ v_mid_high=0.4404319029
+ v_width_high=0.2994531778
+ c0_vcc_low=0
+ c0_temp_low=0
+ c0_vcc_high=0
+ c0_temp_high=0
+ vcc_nom=1.08
+ temp_nom=85
+ bias_trim_low=3
+ bias_down_low=0.01054842968
+ bias_up_low=0.002467684662
+ bias_trim_high=6
+ bias_down_high=0.004553925995
+ bias_up_high=-0.0008639010572
