* rivertune frequency model, written by rivertune.params (make model) from the model bench at tt, build/model/tt, commit eaf60f0; error_pct 0.907, error_bias_pct 1.011
.model rivertune_fit rivertune_model
+ l1=5.83e-11
+ l2=3.95e-11
+ f_sr=4.181615644e+10
+ c0_low=2.194020856e-13
+ c_lsb_low=1.42251452e-14
+ c_step_low=6.395561773e-14
+ v_mid_low=0.4581541821
+ v_width_low=0.205285706
+ c0_high=2.000073541e-13
+ c_lsb_high=1.732613606e-14
+ c_step_high=7.658280716e-14
+ v_mid_high=0.4494617347
+ v_width_high=0.2285579533
+ c0_vcc_low=-0.04452370292
+ c0_temp_low=0.0002914515106
+ c0_vcc_high=-0.2731085655
+ c0_temp_high=0.0006339383834
+ vcc_nom=1.2
+ temp_nom=27
+ bias_trim_low=2
+ bias_down_low=0.00930275631
+ bias_up_low=0.001787614879
+ bias_trim_high=3
+ bias_down_high=0.00932718883
+ bias_up_high=-0.00161145902
