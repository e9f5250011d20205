* rivertune frequency model, written by rivertune.params (make model) from the model bench at tt, build/model/tt, commit dfb9c9c; error_pct 0.509, error_bias_pct 0.264
.model rivertune_fit rivertune_model
+ l1=5.83e-11
+ l2=3.95e-11
+ f_sr=4.921651902e+10
+ c0_low=2.645595839e-13
+ c_lsb_low=1.350258531e-14
+ c_step_low=5.730226284e-14
+ v_mid_low=0.3580265099
+ v_width_low=0.208617769
+ c0_high=2.195456008e-13
+ c_lsb_high=1.730398107e-14
+ c_step_high=7.122576534e-14
+ v_mid_high=0.3540358366
+ v_width_high=0.2165116641
+ c0_vcc_low=0.02948195179
+ c0_temp_low=0.0002439410387
+ c0_vcc_high=-0.2062194996
+ c0_temp_high=0.0006130645783
+ vcc_nom=1.2
+ temp_nom=27
+ bias_trim_low=2
+ bias_down_low=0.005522394392
+ bias_up_low=0.002150690172
+ bias_trim_high=3
+ bias_down_high=0.007080696461
+ bias_up_high=0.003199643943
+ bank_step_low=0.00120099948
+ bank_step_high=0.001428622852
