* laisense decimator

.subckt laisense_decimator VDD VSS CKD PD BIT WORD2 WORD1 WORD0 READY

* Sense the inputs at half supply
* Both thresholds sit at vdd/2, so no input dwells in the unknown state.
ainput [%vd(CKD VSS) %vd(PD VSS) %vd(BIT VSS)] [ckd_logic pd_logic bit_logic] input_bridge
.model input_bridge adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=20p fall_delay=20p

* Run the decimator logic
* The library is built by make from rtl/, and $ROOT is replaced by the project
* root when the run deck is written. The first node of each vector is the most
* significant bit of the wrapper's vector. The output delay stands for the
* register's clock-to-output time.
adecimator [ckd_logic pd_logic bit_logic] [ready_logic word2_logic word1_logic word0_logic]
+ decimator_logic
.model decimator_logic d_cosim simulation="$ROOT/build/decimator/laisense_decimator.so"
+ delay=50p

* Drive the outputs rail to rail
aoutput [ready_logic word2_logic word1_logic word0_logic]
+ [%vd(READY VSS) %vd(WORD2 VSS) %vd(WORD1 VSS) %vd(WORD0 VSS)] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=40p t_fall=40p

.ends laisense_decimator
