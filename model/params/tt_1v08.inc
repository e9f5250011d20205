* rivertune frequency model, written by rivertune.params (make model) from the model bench at tt with vdd=1.08, build/model/tt_1v08, commit 95f2225; error_pct 0.386, error_bias_pct 0.964
.model rivertune_fit rivertune_model
+ l1=5.83e-11
+ l2=3.95e-11
+ f_sr=4.292680864e+10
+ c0_low=2.367260787e-13
+ c_lsb_low=1.402707105e-14
+ c_step_low=6.235626772e-14
+ v_mid_low=0.3387357097
+ v_width_low=0.2242705269
+ c0_high=2.070920489e-13
+ c_lsb_high=1.803573235e-14
+ c_step_high=8.960375254e-14
+ v_mid_high=0.3071877349
+ v_width_high=0.268549615
+ c0_vcc_low=0
+ c0_temp_low=0
+ c0_vcc_high=0
+ c0_temp_high=0
+ vcc_nom=1.08
+ temp_nom=27
+ bias_trim_low=2
+ bias_down_low=0.005521194844
+ bias_up_low=0.002150288038
+ bias_trim_high=3
+ bias_down_high=0.007077286506
+ bias_up_high=0.003198289945
+ bank_step_low=0.0007640069165
+ bank_step_high=0.0002856045987
